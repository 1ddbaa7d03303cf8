"""Floorplan of tical_feedback, the switched feedback networks (make feedback)."""

import argparse

from flow import core


def both_sides(letters):
    """p-side devices in capitals, and their n-side twins in lower case."""
    return {**letters, **{letter.lower(): name[:-1] + "n" for letter, name in letters.items()}}


def palindrome(half):
    return half + half[::-1]


RESISTORS = {"W": "xr3a_p", "X": "xr3b_p", "Y": "xr3c_p", "Z": "xr3d_p", "A": "xr2a_p", "B": "xr2b_p",
             "F": "xrf_p", "O": "xr1a_p"}
SWITCHES = {"Q": "xsw3_p", "T": "xsw2_p", "O": "xsw1_p"}
CAPACITORS = {"W": "xc3a_p", "X": "xc3b_p", "Y": "xc3c_p", "Z": "xc3d_p", "A": "xc2a_p", "B": "xc2b_p",
              "O": "xc1a_p"}

# Each resistor row faces the switch row that takes its current, so that a slice's resistor and
# switch meet in one channel and signal current stays off the side trunks. Legs 2 and 3 have half
# their slices in each pair of rows, and the trunks that join the halves carry almost nothing. The
# two resistor rows form one array in which every leg centres on the middle column, and each switch
# row is a palindrome, so that both sides of every switch share one centroid. Every switch is drawn
# in units of six fingers of 9.92 um, and each Cf is six MIM squares because the kit's MIM stops at
# 30 um. The slices' 1 pF capacitors sit in two rows, the n side a mirror of the p side; they carry
# little current at 1 MHz, so their longer path through the trunks does not move the steps.
FEEDBACK = core.Floorplan(
    top="tical_feedback",
    schematic=("cells/tical_feedback.spice",),
    rows=(
        ((palindrome("QqTtQqOoqQtTqQQqTtQq"), both_sides(SWITCHES)),),
        (("DWxAfFaXwD", both_sides(RESISTORS)),),
        (("DzYbOoByZD", both_sides(RESISTORS)),),
        ((palindrome("qQtTqQoOQqTtQqOoqQtTqQ"), both_sides(SWITCHES)),),
        (("WXAOoaxw", both_sides(CAPACITORS)),),
        (("BYZzyb", both_sides(CAPACITORS)),),
        (("CCCccc", both_sides({"C": "xcf_p"})),),
        (("CCCccc", both_sides({"C": "xcf_p"})),),
    ),
    ports=("inp", "inn", "outp", "outn", "en1_b", "en2_b", "en3_b", "vdd", "vss"),
    left=("outn", "inp", "l3p", "l2p", "l1p", "en3_b", "en2_b", "en1_b", "vdd", "vss"),
    right=("outp", "inn", "l3n", "l2n", "l1n", "en3_b", "en2_b", "en1_b", "vdd", "vss"),
    mirrored=frozenset({"xcf_n", "xc1a_n", "xc2a_n", "xc2b_n", "xc3a_n", "xc3b_n", "xc3c_n", "xc3d_n"}),
    flipped=frozenset({0, 2}),
    # Wiring in series with the legs moves the steps, so the shared nets are wide and each slice's
    # own net has about 1 um of metal per slice that it carries in its channel.
    width={"inp": 4.0, "inn": 4.0, "outp": 4.0, "outn": 4.0, "l3p": 2.0, "l3n": 2.0,
           "l2p": 1.0, "l2n": 1.0, "l1p": 1.0, "l1n": 1.0},
    stub_width={net: 0.8 for net in ("inp", "inn", "outp", "outn", "l3p", "l3n", "l2p", "l2n", "l1p",
                                     "l1n")},
    target="feedback",
)


def main():
    parser = argparse.ArgumentParser(description="Draw tical_feedback (make feedback).")
    parser.add_argument("--gds", default="build/gds/tical_feedback.gds")
    parser.add_argument("--plot", default="doc/tical_feedback.png", help="layout plot, or 'none'")
    options = parser.parse_args()
    core.build(FEEDBACK, options.gds, options.plot)


if __name__ == "__main__":
    main()
