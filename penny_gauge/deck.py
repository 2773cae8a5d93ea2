"""Compose a runnable ngspice deck for one corner of the locked corner table."""

import argparse
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "penny_gauge.limits.toml"
LEVEL = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}


def corner_table(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def passive_level(level):
    if level in (None, "typical", "nom"):
        return None
    if level not in ("low", "high"):
        raise SystemExit(f"unknown resistor or capacitor level {level}; known: low, typical, high")
    return level


def header(corner, vdd=None, temp=None, seed=1, mismatch=False, res=None, cap=None):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not pdk.is_dir():
        raise SystemExit(f"PDK models not found at {pdk}")
    process = corner["process"]
    res = passive_level(corner.get("res") if res is None else res)
    cap = passive_level(corner.get("cap") if cap is None else cap)
    lines = [f"* {corner['name']} corner" + f", mismatch seed {seed}" * mismatch]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", int(mismatch)), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{LEVEL[res]}.spice",
                f"continuous/parameters_cap_{LEVEL[cap]}.spice"]
    includes += [f"continuous/models_{kind}.spice"
                 for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
                 f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines += [f".include {pdk / name}" for name in includes]
    lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def at_corner(corner, vdd=None, temp=None, res=None, cap=None):
    """Whether a run keeps its corner's own supply, temperature and passive levels."""
    return ((vdd is None or abs(vdd - corner["vdd"]) < 1e-6)
            and (temp is None or abs(temp - corner["temp"]) < 1e-6)
            and (res is None or passive_level(res) == passive_level(corner.get("res")))
            and (cap is None or passive_level(cap) == passive_level(corner.get("cap"))))


def compose(deck, corner_name, vdd=None, temp=None, params=(), netlists=(), seed=None, res=None, cap=None):
    corners = corner_table()
    if corner_name not in corners:
        raise SystemExit(f"unknown corner {corner_name}; known: {', '.join(corners)}")
    if seed is not None and seed < 1:
        raise SystemExit(f"a mismatch seed is 1 or more, not {seed}")
    text = pathlib.Path(deck).read_text().splitlines()
    if not text:
        raise SystemExit(f"{deck} is empty")
    body = []
    for line in text[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not pathlib.Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    mismatch = seed is not None
    out = [text[0], header(corners[corner_name], vdd, temp, seed if mismatch else 1, mismatch, res, cap)]
    out += [f".include {pathlib.Path(path).resolve()}" for path in netlists]
    out += body
    # Overrides go last, because the last definition of a parameter is the one used
    if not at_corner(corners[corner_name], vdd, temp, res, cap):
        out.append(".param corner_conditions=0")
    out += [f".param {item}" for item in params]
    out.append(".end")
    return "\n".join(out) + "\n"


# The kit's mismatch draws follow the compatibility mode, so a seeded deck runs in the mode that
# signoff uses, which makes seed N the same sample as signoff's sample N.
SPICEINIT = "set ngbehavior=hsa\n"


def place_spiceinit(folder, mismatch):
    path = pathlib.Path(folder) / ".spiceinit"
    if mismatch:
        path.write_text(SPICEINIT)
    elif path.is_file() and path.read_text() == SPICEINIT:
        path.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--param", action="append", default=[], help="name=value")
    parser.add_argument("--netlist", action="append", default=[])
    parser.add_argument("--seed", type=int, help="turn the kit's mismatch on with this seed (1 or more)")
    parser.add_argument("--res", help="resistor level in place of the corner's: low, typical or high")
    parser.add_argument("--cap", help="capacitor level in place of the corner's: low, typical or high")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    text = compose(args.deck, args.corner, args.vdd, args.temp, args.param, args.netlist,
                   args.seed, args.res, args.cap)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    place_spiceinit(output.parent, args.seed is not None)


if __name__ == "__main__":
    sys.exit(main())
