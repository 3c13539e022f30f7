import sys

from .bitmap import MapError, read_map
from .metrics import flips, hd_mean_pct, ones_pct

USAGE = ("usage: python3 -m fleckmap ones MAP... | hd MAP MAP [MAP...] | "
         "flips ENROLL MASK READ [READ...]")


def main(argv=None):
    args = list(sys.argv[1:] if argv is None else argv)
    if not args:
        print(USAGE, file=sys.stderr)
        return 2
    command, paths = args[0], args[1:]
    need = {"ones": 1, "hd": 2, "flips": 3}
    if command not in need or len(paths) < need[command]:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        maps = [read_map(p) for p in paths]
        if command == "ones":
            for bits in maps:
                print(f"ones_pct = {ones_pct(bits):.4f}")
        elif command == "hd":
            print(f"hd_mean_pct = {hd_mean_pct(maps):.4f}")
        else:
            pct, count = flips(maps[0], maps[1], maps[2:], mask_name=paths[1])
            print(f"flip_pct = {pct:.4f}")
            print(f"flips_unmasked = {count}")
    except MapError as err:
        print(str(err), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
