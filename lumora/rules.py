"""Drawing rules of SG13G2 that the generators use, by the kit's rule names."""

from dataclasses import dataclass

GRID = 0.005


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    section: str
    kind: str
    about: str


# Values in um (areas in um2), each under its name and section in "SG13G2 Layout Rules".
# kind says how a rule pair is drawn: width, space, enclosure, extension, area.
RULES = (
    Rule("NW.a", 0.62, "5.1", "width", "NWell width"),
    Rule("NW.b", 0.62, "5.1", "space", "NWell space, same net"),
    Rule("NW.b1", 1.80, "5.1", "space", "PWell width between NWell of different nets"),
    Rule("NW.c", 0.31, "5.1", "enclosure", "NWell enclosure of P+Activ"),
    Rule("NW.d", 0.31, "5.1", "space", "NWell space to external N+Activ"),
    Rule("NW.e", 0.24, "5.1", "enclosure", "NWell enclosure of an NWell tie in N+Activ"),
    Rule("NW.f", 0.24, "5.1", "space", "NWell space to a substrate tie in P+Activ"),
    Rule("Act.a", 0.15, "5.5", "width", "Activ width"),
    Rule("Act.b", 0.21, "5.5", "space", "Activ space or notch"),
    Rule("Act.c", 0.23, "5.5", "extension", "Activ drain/source extension beyond GatPoly"),
    Rule("Act.d", 0.122, "5.5", "area", "Activ area"),
    Rule("Gat.a", 0.13, "5.8", "width", "GatPoly width"),
    Rule("Gat.b", 0.18, "5.8", "space", "GatPoly space or notch"),
    Rule("Gat.c", 0.18, "5.8", "extension", "GatPoly end cap over Activ"),
    Rule("Gat.d", 0.07, "5.8", "space", "GatPoly space to Activ"),
    Rule("Gat.e", 0.09, "5.8", "area", "GatPoly area"),
    Rule("pSD.a", 0.31, "5.10", "width", "pSD width"),
    Rule("pSD.b", 0.31, "5.10", "space", "pSD space or notch"),
    Rule("pSD.c", 0.18, "5.10", "enclosure", "pSD enclosure of P+Activ in NWell"),
    Rule("pSD.c1", 0.03, "5.10", "enclosure", "pSD enclosure of P+Activ in PWell"),
    Rule("pSD.d", 0.18, "5.10", "space", "pSD space to unrelated N+Activ in PWell"),
    Rule("pSD.d1", 0.03, "5.10", "space", "pSD space to N+Activ in NWell"),
    Rule("pSD.i", 0.30, "5.10", "enclosure", "pSD enclosure of a PFET gate"),
    Rule("pSD.j", 0.30, "5.10", "space", "pSD space to an NFET gate"),
    Rule("pSD.k", 0.25, "5.10", "area", "pSD area"),
    Rule("Cnt.a", 0.16, "5.14", "width", "Cont width, exact"),
    Rule("Cnt.b", 0.18, "5.14", "space", "Cont space"),
    Rule("Cnt.c", 0.07, "5.14", "enclosure", "Activ enclosure of Cont"),
    Rule("Cnt.d", 0.07, "5.14", "enclosure", "GatPoly enclosure of Cont"),
    Rule("Cnt.e", 0.14, "5.14", "space", "Cont on GatPoly space to Activ"),
    Rule("Cnt.f", 0.11, "5.14", "space", "Cont on Activ space to GatPoly"),
    Rule("Cnt.g1", 0.09, "5.14", "space", "pSD space to Cont on nSD-Activ"),
    Rule("Cnt.g2", 0.09, "5.14", "enclosure", "pSD overlap of Cont on pSD-Activ"),
    Rule("M1.a", 0.16, "5.16", "width", "Metal1 width"),
    Rule("M1.b", 0.18, "5.16", "space", "Metal1 space or notch"),
    Rule("M1.c1", 0.05, "5.16", "enclosure", "Metal1 endcap enclosure of Cont"),
    Rule("M1.d", 0.09, "5.16", "area", "Metal1 area"),
    Rule("M1.e", 0.22, "5.16", "space", "Metal1 space beside a line over 0.3 um wide, parallel run over 1.0 um"),
    Rule("V1.a", 0.19, "5.19", "width", "Via1 width, exact"),
    Rule("V1.b", 0.22, "5.19", "space", "Via1 space"),
    Rule("V1.c", 0.01, "5.19", "enclosure", "Metal1 enclosure of Via1"),
    Rule("V1.c1", 0.05, "5.19", "enclosure", "Metal1 endcap enclosure of Via1"),
    Rule("M2.a", 0.20, "5.17", "width", "Metal2 width"),
    Rule("M2.b", 0.21, "5.17", "space", "Metal2 space or notch"),
    Rule("M2.c", 0.005, "5.17", "enclosure", "Metal2 enclosure of Via1"),
    Rule("M2.c1", 0.05, "5.17", "enclosure", "Metal2 endcap enclosure of Via1"),
    Rule("M2.d", 0.144, "5.17", "area", "Metal2 area"),
    Rule("M2.e", 0.24, "5.17", "space", "Metal2 space beside a line over 0.39 um wide, parallel run over 1.0 um"),
)

BY_NAME = {rule.name: rule for rule in RULES}


def rule(name):
    """Value of a kit rule in um (um2 for an area)."""
    return BY_NAME[name].value


# Rules whose under case the kit's DRC does not flag, each with the reason.
MISSES = {}

# Rules whose under case the kit's DRC also reports under a second name, each with the reason.
# The pair test expects exactly these names on the under case, no fewer and no more.
ALSO_FLAGGED = {
    "V1.c": {"V1.c1": "the deck's V1.c1 check also tests the 0.01 um side enclosure of V1.c,"
                      " as note 2 of section 5.19 of \"SG13G2 Layout Rules\" refers the non-endcap sides to V1.c"},
}
