"""Slew and load bounds of every simulation."""

# the kit's slew range, the first and last index_1 point of sg13g2_stdcell
FASTEST_SLEW = 0.0186e-9
SLOWEST_SLEW = 2.5074e-9

# 0.3 pF per unit of drive at drive 8 (inv_8 and buf_8), the strongest cells of the first release
HEAVIEST_LOAD = 2.4e-12


class BoundsError(RuntimeError):
    pass


def check(job):
    """Refuse a table job with a slew or load outside the bounds, before ngspice runs it."""
    for slew in job.slews:
        if not slew >= FASTEST_SLEW:
            raise BoundsError(f"{job.stem}: slew {slew:.6g} s is below the fastest bound of {FASTEST_SLEW:.6g} s")
        if not slew <= SLOWEST_SLEW:
            raise BoundsError(f"{job.stem}: slew {slew:.6g} s is above the slowest bound of {SLOWEST_SLEW:.6g} s")
    for load in job.loads:
        if not load > 0:
            raise BoundsError(f"{job.stem}: load {load:.6g} F is not above the bound of 0 F")
        if not load <= HEAVIEST_LOAD:
            raise BoundsError(f"{job.stem}: load {load:.6g} F is above the heaviest bound of {HEAVIEST_LOAD:.6g} F")
