"""Figures of the rx_guard bench from its run folder: the loop's figures as rx_bias gives them, and vlo
over the four mixer nodes' average, which the guard holds near 1.294."""

import measure
import post_rx_bias


def compute(folder):
    figures = post_rx_bias.compute(folder)
    (vlo_over_channel,) = measure.read_values(folder / "level.txt", ["vlo_over_channel"])
    figures["vlo_over_channel"] = vlo_over_channel
    return figures


if __name__ == "__main__":
    measure.main(compute)
