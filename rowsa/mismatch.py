"""Pelgrom coefficient of a thick-oxide pair, from the kit's Monte Carlo (stand-in until i17-mm lands)."""

from dataclasses import dataclass

from .spice import RUNS

KINDS = ("nfet", "pfet")


@dataclass(frozen=True)
class Pelgrom:
    kind: str
    avt_mv_um: float
    samples: int
    points: tuple


def measure_pelgrom(kind, kit="sky130A", sizes=((2.0, 1.0), (8.0, 2.0)), samples=40, seed=1, runs=RUNS):
    raise NotImplementedError("rowsa.mismatch is a stand-in here; the measured Pelgrom coefficient comes with "
                              "the module of branch i17-mm")
