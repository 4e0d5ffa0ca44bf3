"""SG13G2 layout rules."""

from dataclasses import dataclass

KIT = "ihp-sg13g2"

# Magic grid, 5 nm (`scalegrid 1 2` in ihp-sg13g2.magicrc)
GRID = 0.005


@dataclass(frozen=True)
class Rule:
    value: float
    says: str


# Rules the generators draw to, in um, under their names in IHP's "SG13G2 Layout Rules" (Rev. 0.4,
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf). The kit's KLayout deck, run by
# signoff, checks every rule.
RULES = {
    # 5.1 NWell
    "NW.a": Rule(0.62, "Min. NWell width"),
    "NW.c1": Rule(0.62, "Min. NWell enclosure of P+Activ inside ThickGateOx"),
    "NW.d1": Rule(0.62, "Min. NWell space to external N+Activ inside ThickGateOx"),
    "NW.e1": Rule(0.62, "Min. NWell enclosure of NWell tie in N+Activ inside ThickGateOx"),
    "NW.f1": Rule(0.62, "Min. NWell space to substrate tie in P+Activ inside ThickGateOx"),
    # 5.3 Activ
    "Act.a": Rule(0.15, "Min. Activ width"),
    "Act.b": Rule(0.21, "Min. Activ space or notch"),
    # 5.7 ThickGateOx
    "TGO.a": Rule(0.27, "Min. ThickGateOx extension over Activ"),
    "TGO.e": Rule(0.86, "Min. ThickGateOx space (merge if less than this value)"),
    # 5.8 GatPoly
    "Gat.a3": Rule(0.45, "Min. GatPoly width for channel length of 3.3 V NFET"),
    "Gat.a4": Rule(0.40, "Min. GatPoly width for channel length of 3.3 V PFET"),
    "Gat.b": Rule(0.18, "Min. GatPoly space or notch"),
    "Gat.c": Rule(0.18, "Min. GatPoly extension over Activ (end cap)"),
    "Gat.d": Rule(0.07, "Min. GatPoly space to Activ"),
    # 5.11 pSD
    "pSD.i1": Rule(0.40, "Min. pSD enclosure of PFET gate inside ThickGateOx"),
    "pSD.j1": Rule(0.40, "Min. pSD space to NFET gate inside ThickGateOx"),
    # 5.14 Cont
    "Cnt.a": Rule(0.16, "Min. and max. Cont width"),
    "Cnt.b": Rule(0.18, "Min. Cont space"),
    "Cnt.c": Rule(0.07, "Min. Activ enclosure of Cont"),
    "Cnt.d": Rule(0.07, "Min. GatPoly enclosure of Cont"),
    "Cnt.e": Rule(0.14, "Min. Cont on GatPoly space to Activ"),
    "Cnt.f": Rule(0.11, "Min. Cont on Activ space to GatPoly"),
    # 5.16 Metal1
    "M1.a": Rule(0.16, "Min. Metal1 width"),
    "M1.b": Rule(0.18, "Min. Metal1 space or notch"),
    "M1.c1": Rule(0.05, "Min. Metal1 endcap enclosure of Cont"),
    "M1.d": Rule(0.09, "Min. Metal1 area (um2)"),
    "M1.e": Rule(0.22, "Min. space of Metal1 lines if at least one line is wider than 0.3 um"),
    # 5.17 Metal(n), n = 2..5
    "Mn.a": Rule(0.20, "Min. Metal(n) width"),
    "Mn.b": Rule(0.21, "Min. Metal(n) space or notch"),
    "Mn.c1": Rule(0.05, "Min. Metal(n) endcap enclosure of Via(n-1)"),
    "Mn.d": Rule(0.144, "Min. Metal(n) area (um2)"),
    "Mn.e": Rule(0.24, "Min. space of Metal(n) lines if at least one is wider than 0.39 um over 1.0 um"),
    "Mn.f": Rule(0.60, "Min. space of Metal(n) lines if at least one is wider than 10 um over 10 um"),
    # 5.19 Via1
    "V1.a": Rule(0.19, "Min. and max. Via1 width"),
    "V1.b": Rule(0.22, "Min. Via1 space"),
    "V1.c1": Rule(0.05, "Min. Metal1 endcap enclosure of Via1"),
    # 5.21 TopVia1, 5.22 TopMetal1
    "TV1.a": Rule(0.42, "Min. and max. TopVia1 width"),
    "TV1.c": Rule(0.10, "Min. Metal5 enclosure of TopVia1"),
    "TV1.d": Rule(0.42, "Min. TopMetal1 enclosure of TopVia1"),
    "TM1.a": Rule(1.64, "Min. TopMetal1 width"),
    "TM1.b": Rule(1.64, "Min. TopMetal1 space or notch"),
    # 6.11 MIM
    "MIM.a": Rule(1.14, "Min. MIM width"),
    "MIM.b": Rule(0.60, "Min. MIM space"),
    "MIM.c": Rule(0.60, "Min. Metal5 enclosure of MIM"),
    "MIM.d": Rule(0.36, "Min. MIM enclosure of TopVia1 (Vmim)"),
    "MIM.e": Rule(0.60, "Min. MIM space to unrelated TopMetal1"),
    # 7.1 Latch-up
    "LU.a": Rule(20.0, "Max. space from any portion of P+Activ inside NWell to an NWell tie"),
    "LU.b": Rule(20.0, "Max. space from any portion of N+Activ inside PWell to a substrate tie"),
}


def rule(name: str) -> float:
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no layout rule {name!r} in withhold.rules") from None


# Device limits
# The least finger width is the model's wmin (sg13g2_moshv_mod.lib), not a layout rule.
DEVICES = {
    "sg13_hv_nmos": {"polarity": "n", "lmin": rule("Gat.a3"), "wmin": 0.15},
    "sg13_hv_pmos": {"polarity": "p", "lmin": rule("Gat.a4"), "wmin": 0.15},
}


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def snap_up(value: float) -> float:
    """Round up, because a clearance rounded down would break its rule."""
    steps = value / GRID
    whole = round(steps)
    return round((whole if abs(steps - whole) < 1e-6 else int(steps) + 1) * GRID, 3)
