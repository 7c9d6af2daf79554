import argparse
import sys
from pathlib import Path

from rubiq.cbpf3 import load_cbpf3
from rubiq.cbpf3_wiring import WIRING, extracted_wiring, read_wiring, wiring_text
from rubiq.design import DesignError
from rubiq.netlist import NetlistError

NETLIST = "build/signoff/cbpf3/netlists/cbpf3.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cbpf3 wiring table that rubiq predict reads, from an "
                                                 "extraction of the layout (signoff run signoff/cbpf3.toml "
                                                 "--only pex).")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--design", default="design/cbpf3.toml")
    parser.add_argument("--out", type=Path, default=WIRING)
    args = parser.parse_args(argv)
    try:
        design = load_cbpf3(args.design)
        text = wiring_text(extracted_wiring(args.netlist, design), design, args.netlist)
        args.out.write_text(text)

        # the table must read back as written
        read_wiring(args.out, design)
    except (DesignError, NetlistError) as error:
        print(f"cbpf3_wiring: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
