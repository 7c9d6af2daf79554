# The block is named by a key, not by a table.

cbpf3 = "design/cbpf3.toml"
