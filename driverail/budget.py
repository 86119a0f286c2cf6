"""driverail error budget"""

import argparse
import math
import sys
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Share:
    name: str
    block: str
    budget_mv: float


@dataclass(frozen=True)
class Part:
    name: str
    device: str
    length: float
    area: float
    current: float
    gm_id: float
    role: str
    rail: str = ""

    @property
    def width(self):
        return self.area / self.length

    @property
    def gm(self):
        return self.gm_id * self.current


# Sizing inputs, per device (um, um2, A, 1/V)
PARTS = (
    Part("P pair", "pfet_01v8_lvt", 0.35, 122.5, 5e-6, 23.2, "pair", "near VSS"),
    Part("N pair", "nfet_01v8_lvt", 1.0, 60.0, 5e-6, 24.1, "pair", "near VDD"),
    Part("top sources", "pfet_01v8", 4.0, 960.0, 20e-6, 14.5, "source"),
    Part("bottom mirror", "nfet_01v8", 2.0, 240.0, 25e-6, 20.0, "source"),
)

# Floating current source and class-AB control, taken as an allowance until sized
FLOATING_MV = 0.6

# Pelgrom constants of the kit's mismatch cards, one device (mV um)
MATCHING_MV_UM = {
    "pfet_01v8_lvt": 10.89,
    "nfet_01v8_lvt": 5.456,
    "pfet_01v8": 5.856,
    "nfet_01v8": 3.356,
}

ERROR_SHARES = (
    Share("finite gain", "summing stage and output", 1.5),
    Share("systematic offset", "summing stage and class-AB control", 1.5),
    Share("swing loss", "output", 1.0),
    Share("settling residue", "compensation", 0.5),
    Share("reserve", "", 0.5),
)

# Branch currents at tt, 1.8 V, 27 C, output at VDD/2 (A)
CURRENT_BRANCHES = (
    # The PMOS unit carries 6 uA since the third attempt at the core's gm near VSS at
    # ff, 1.62 V, 125 C, so every PMOS mirror, the P tail and the top sources are 20 % up
    ("bias reference and cascode generators", 16e-6),
    ("ready and clamp-release detectors", 5e-6),
    ("gate-release detector", 5.5e-6),
    ("P pair tail", 12e-6),
    ("summing stage top sources, 2 x 24 uA", 48e-6),
    ("translinear stacks, 5 uA and 6 uA", 11e-6),
    # Raised from 110 uA: the class-AB devices were widened to keep the P stack's sink in
    # saturation at ss_cold, and the larger branch current lifts the idle current at tt to
    # 137 uA (supply bench, iout_mid_ua)
    ("output quiescent current", 137e-6),
)

ERROR_LIMIT_MV = 5.0
OFFSET_LIMIT_MV = 3.0
CURRENT_BUDGET = 220e-6
CURRENT_LIMIT = 330e-6
VDD_MAX = 1.98
RAIL_MARGIN = 0.15
RAILS = ("near VSS", "near VDD")


def error_total(shares):
    return sum(share.budget_mv for share in shares)


def gain_needed(share_mv, vdd=VDD_MAX, margin=RAIL_MARGIN):
    """Open-loop gain (V/V) that keeps the follower within share_mv from mid-supply to the swing limit."""
    swing = vdd / 2 - margin
    return swing / (share_mv * 1e-3)


def sigma_vt(matching_mv_um, area):
    return matching_mv_um / math.sqrt(area)


def pair_sigma(matching_mv_um, area):
    return math.sqrt(2) * sigma_vt(matching_mv_um, area)


def matching_of(part, matching):
    if part.device not in matching:
        raise ValueError(f"no matching constant for {part.device} ({part.name})")
    return matching[part.device]


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def offset_split(parts=PARTS, floating_mv=FLOATING_MV, matching=MATCHING_MV_UM):
    """Input-referred sigma (mV) of every contribution near each rail, with the root sum of squares."""
    pairs = {part.rail: part for part in parts if part.role == "pair"}
    if set(pairs) != set(RAILS):
        raise ValueError(f"need one pair for each of {', '.join(RAILS)}, got {', '.join(pairs) or 'none'}")
    sources = [part for part in parts if part.role == "source"]

    split = {}
    for rail in RAILS:
        pair = pairs[rail]
        rows = {pair.name: pair_sigma(matching_of(pair, matching), pair.area)}

        # Refer each current source by its gm against the working pair
        for source in sources:
            rows[source.name] = pair_sigma(matching_of(source, matching), source.area) * source.gm / pair.gm

        rows["floating devices"] = floating_mv
        split[rail] = {"rows": rows, "rss": rss(rows.values())}
    return split


def worst_rail(split):
    """Rail and sigma of the larger root sum of squares."""
    items = split.items() if isinstance(split, dict) else split
    rail, entry = max(items, key=lambda item: item[1]["rss"])
    return rail, entry["rss"]


def current_total(branches=CURRENT_BRANCHES):
    return sum(current for _, current in branches)


def with_table_gm_id(parts, corner, temp):
    """Replace each part's typed gm/ID by the table's at its own ID/W."""
    from driverail import gmid

    updated = []
    for part in parts:
        point = gmid.lookup(part.device, part.length, id_w=part.current / part.width, corner=corner, temp=temp)
        updated.append(replace(part, gm_id=point["gm_id"]))
    return tuple(updated)


def verdict(value, limit):
    return "pass" if value <= limit else "FAIL"


def print_error(shares):
    total = error_total(shares)
    print("budget: follower error at DC, input from 0.15 V to VDD - 0.15 V, no mismatch")
    print(f"  {'share':20s} {'block':38s} {'budget (mV)':>11s}")
    for share in shares:
        print(f"  {share.name:20s} {share.block:38s} {share.budget_mv:11.2f}")
    print(f"  {'total':20s} {'':38s} {total:11.2f}  limit {ERROR_LIMIT_MV:.2f} mV, {verdict(total, ERROR_LIMIT_MV)}")

    finite = next(share for share in shares if share.name == "finite gain")
    gain = gain_needed(finite.budget_mv)
    print(f"  the finite gain share needs {gain:.0f} V/V ({20 * math.log10(gain):.0f} dB) or more"
          f" at {RAIL_MARGIN:g} V from a rail, VDD = {VDD_MAX:g} V")
    return total <= ERROR_LIMIT_MV


def print_offset(parts, floating_mv, source):
    split = offset_split(parts, floating_mv)
    print(f"budget: random offset sigma referred to the input, tt, gm/ID {source}")
    print(f"  {'contribution':17s} {'device':14s} {'W (um)':>7s} {'L (um)':>7s} {'ID (uA)':>8s}"
          f" {'gm/ID':>6s} {'gm (uS)':>8s} {'near VSS':>9s} {'near VDD':>9s}")
    for part in parts:
        cells = []
        for rail in RAILS:
            value = split[rail]["rows"].get(part.name)
            cells.append(f"{value:9.2f}" if value is not None else f"{'-':>9s}")
        print(f"  {part.name:17s} {part.device:14s} {part.width:7.1f} {part.length:7.2f} {part.current * 1e6:8.1f}"
              f" {part.gm_id:6.1f} {part.gm * 1e6:8.0f} {' '.join(cells)}")
    print(f"  {'floating devices':17s} {'allowance':14s} {'':41s} {floating_mv:9.2f} {floating_mv:9.2f}")
    print(f"  {'root sum squares':17s} {'':56s} {split['near VSS']['rss']:9.2f} {split['near VDD']['rss']:9.2f}")

    rail, sigma = worst_rail(split)
    print(f"  worse rail {rail}, {sigma:.2f} mV against {OFFSET_LIMIT_MV:.2f} mV, {verdict(sigma, OFFSET_LIMIT_MV)}")
    return sigma <= OFFSET_LIMIT_MV


def print_current(branches):
    total = current_total(branches)
    print("budget: supply current at tt, 1.8 V, 27 C, output at VDD/2")
    for name, current in branches:
        print(f"  {name:40s} {current * 1e6:6.0f} uA")
    print(f"  {'total':40s} {total * 1e6:6.0f} uA, budget {CURRENT_BUDGET * 1e6:.0f} uA"
          f" ({(CURRENT_BUDGET - total) * 1e6:.0f} uA spare), limit {CURRENT_LIMIT * 1e6:.0f} uA,"
          f" {verdict(total, CURRENT_LIMIT)}")
    return total <= CURRENT_LIMIT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverail.budget", description="Print the driverail error budget.")
    parser.add_argument("--gmid", action="store_true", help="take gm/ID from the built tables at each part's ID/W")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    arguments = parser.parse_args(argv)

    parts = PARTS
    source = "as typed"
    if arguments.gmid:
        try:
            parts = with_table_gm_id(PARTS, arguments.corner, arguments.temp)
        except (OSError, ValueError) as error:
            print(f"budget: error: {error}", file=sys.stderr)
            return 1
        source = f"from the {arguments.corner} {arguments.temp:g} C tables"

    results = [print_error(ERROR_SHARES)]
    print()
    results.append(print_offset(parts, FLOATING_MV, source))
    print()
    results.append(print_current(CURRENT_BRANCHES))
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
