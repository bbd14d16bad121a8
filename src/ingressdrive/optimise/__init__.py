"""The sizing step of ls18to33: a seeded Optuna search over batches of ngspice runs, margin first."""

from .. import estimate
from .judging import AIM_ROWS, AREA_ROW, F_HZ, MARGIN, TARGETS, area_cap, best, feasible, judge, margin, measured, \
    objective_rows
from .limits import CONFIG, LIMITS, ROOT, SizingError, cload_of, limits_of, read_limits
from .points import NOT_PRINTED, Point, bench_rows, contention_point, failing_points, read_values, \
    worst_of_each_row, worst_points
from .replaying import read_sizing, replay, result
from .runs import BENCHES, DRIVER, MAY_FAIL, ROUNDING, Runner, _deck, _halved, driver_netlist, evaluate
from .searching import FINGER_W, FLIP_MARGIN, RESET_MARGIN, SPACE, _grid, _w, candidate, flip_ok_by_estimate, \
    params_of, planned_area, rejections, search, space, starting_sizes
from .sweeping import size, sweep
