from dataclasses import dataclass


@dataclass(frozen=True)
class GroupPlan:
    name: str
    devices: tuple
    matched: bool
    column: str
    width: float


# the central column from the top down, then each side's column; widths are targets in um for the unit rows
GROUPS = (
    GroupPlan("tail_mirror", ("M5", "M25", "M28"), True, "centre", 110),
    GroupPlan("drain_replica", ("MR",), False, "centre", 110),
    GroupPlan("pair", ("M1", "M2"), True, "centre", 110),
    GroupPlan("loads", ("M8", "M9"), True, "centre", 50),
    GroupPlan("load_bias", ("MB3", "MB4", "MB6", "MLP"), True, "centre", 55),
    GroupPlan("load_cascodes", ("M10", "M11"), True, "centre", 40),
    GroupPlan("cascode_bias", ("MB3C", "MB4C", "MB9"), True, "centre", 40),
    GroupPlan("sink_cascodes", ("M6", "M7", "MB5C"), True, "centre", 110),
    GroupPlan("sinks", ("M3", "M4", "MB5"), True, "centre", 75),
    GroupPlan("cmfb_pairs", ("M21", "M22", "M23", "M24"), True, "centre", 60),
    GroupPlan("cmfb_tails", ("M26A", "M26B", "M27A", "M27B"), True, "centre", 110),
    GroupPlan("reference", ("MB1", "MB2", "MB8", "MSN"), True, "centre", 80),
    GroupPlan("cascode_reference", ("MB7",), False, "centre", 10),
    GroupPlan("follower_p", ("MFP",), False, "left", 20),
    GroupPlan("follower_n", ("MFN",), False, "right", 10),
)

# the pair keeps its own point-symmetric pattern, as the plan's layout section draws it
PAIR_GROUP = "pair"

# nets of the first half of the signal path go to the left, those of the second half to the right
LEFT_NETS = ("INP", "FBP", "F1", "S3", "VON1", "X1", "OUTN", "C1", "C2")
RIGHT_NETS = ("INN", "FBN", "F2", "S4", "VOP1", "X2", "OUTP", "C4", "C3")


def side_of(net):
    """The side of a group where a net leaves: its half's side, or the left for a net that both halves share."""
    if net in LEFT_NETS:
        return "left"
    if net in RIGHT_NETS:
        return "right"
    return "common"


def mirror_name(net):
    """A net's name in the first half, so that a net and its mirror sort alike; M21 and M24 mirror each other, so
    C1 mirrors C4."""
    if net in RIGHT_NETS:
        return LEFT_NETS[RIGHT_NETS.index(net)]
    return net


def matched_groups():
    return [group for group in GROUPS if group.matched]
