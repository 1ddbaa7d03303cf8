"""Figures of the ac bench from its run folder."""

import measure

CORE = "tical_core"


def pick(transistors, model, gates, touching=None):
    return [t for t in transistors
            if t.model == model and t.gate in gates and (touching is None or t.channel & set(touching))]


def require(group, description):
    if not group:
        raise measure.MeasureError(f"no {description} in {CORE}")
    return group


def headroom_groups(transistors):
    """The stage-1 stack, the tail and the other signal-path devices of the op-amp, found by model and nets.

    Only the core's port names are assumed, so that the schematic and Magic's flat extraction,
    with its own device names and one device a finger, give the same groups.
    """
    inputs = require(pick(transistors, "nfet_01v8_lvt", {"inp", "inn"}),
                     "input devices (nfet_01v8_lvt gated by inp or inn)")
    input_nets = set().union(*(t.channel for t in inputs))
    tail = require(pick(transistors, "nfet_01v8", {"vbn"}, input_nets),
                   "tail (nfet_01v8 gated by vbn on the input devices' source)")
    tail_nets = set().union(*(t.channel for t in tail)) & input_nets
    cascodes = require(pick(transistors, "nfet_01v8_lvt", {"vbcn"}, input_nets - tail_nets),
                       "cascodes (nfet_01v8_lvt gated by vbcn on the input devices' drains)")
    stage1 = set().union(*(t.channel for t in cascodes)) - input_nets
    loads = require(pick(transistors, "pfet_01v8_lvt", {"vbp"}, stage1),
                    "stage-1 loads (pfet_01v8_lvt gated by vbp on the cascodes' drains)")
    sink_cascodes = require([t for t in pick(transistors, "nfet_01v8_lvt", {"vbcn"}, stage1) if t not in cascodes],
                            "sink cascodes (nfet_01v8_lvt gated by vbcn on the stage-1 outputs)")
    sink_nets = set().union(*(t.channel for t in sink_cascodes)) - stage1
    sinks = require(pick(transistors, "nfet_01v8_lvt", {"cmc"}, sink_nets),
                    "stage-1 sinks (nfet_01v8_lvt gated by cmc under the sink cascodes)")
    drivers = require(pick(transistors, "pfet_01v8_lvt", stage1, {"outp", "outn"}),
                      "stage-2 drivers (pfet_01v8_lvt gated by a stage-1 output)")
    sources = require(pick(transistors, "nfet_01v8", {"vbn2"}, {"outp", "outn"}),
                      "stage-2 sources (nfet_01v8 gated by vbn2 on outp or outn)")
    return {
        "headroom_mv": inputs + cascodes,
        "tail_headroom_mv": tail,
        "other_headroom_mv": loads + sinks + sink_cascodes + drivers + sources,
    }


def core_transistors(folder):
    """The core's MOSFETs with their operating points, from the run's netlists and the show output."""
    cells, top = measure.read_netlists([folder / "run.sp", folder / "cells.spice"])
    transistors = measure.flatten(cells, CORE, measure.instance_path(cells, top, CORE))
    return measure.operating_points(transistors, measure.read_shown(folder / "devices.txt"), folder / "devices.txt")


def headroom(transistors):
    margins = {}
    for name, group in headroom_groups(transistors).items():
        margin, device = measure.least_margin({t.name: (t.vds, t.vdsat) for t in group})
        measure.note(f"{name}: least in {device}, {len(group)} devices")
        margins[name] = margin * 1e3
    return margins


def compute(folder):
    freq, output, across, sense_p, sense_n = measure.read_table(
        folder / "ac.dat", ["frequency", "v(outp,outn)", "v(inp,inn)", "vsense_p#branch", "vsense_n#branch"])
    cm_out, cm_ref = measure.read_values(folder / "op.txt", ["cm_out", "cm_ref"])

    # the source drives 1 A, so the output voltage is the transimpedance
    zin = across / ((sense_p - sense_n) / 2)
    return {
        "zt_db": measure.db(measure.at_frequency(freq, output, 1e6)),
        "bw_mhz": measure.bandwidth(freq, output, 1e6) / 1e6,
        "zin_ohm": abs(measure.at_frequency(freq, zin, 20e6)),
        "cm_error_mv": abs(cm_out - cm_ref) * 1e3,
        **headroom(core_transistors(folder)),
    }


if __name__ == "__main__":
    measure.main(compute)
