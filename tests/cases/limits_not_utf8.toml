# corners at 27 °C
[[corner]]
name = "tt"
