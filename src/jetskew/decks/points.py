"""Points of the shipped grid that each set measures: the LVF slice, the unseen points and the training grid."""

import math
from dataclasses import dataclass

from ..config import ConfigError

# slice positions that no training point may hold, so that the fit is judged there
HELD_OUT_POSITIONS = (3, 5)


@dataclass
class Point:
    label: str
    transition: float
    load: float


def grid_points(grid, slice_positions=None, column_positions=None):
    """Points of the grid, or of a slice given by its row positions and (if they differ) column positions."""
    rows, columns = grid["index_1"], grid["index_2"]
    if column_positions is None:
        column_positions = slice_positions
    positions = range(len(rows)) if slice_positions is None else slice_positions
    columns_used = range(len(columns)) if column_positions is None else column_positions
    return [Point(f"g{i}{j}", rows[i], columns[j]) for i in positions for j in columns_used]


def interval_middle(axis, i):
    """Geometric middle of the interval from position i to i + 1 of an axis."""
    return round(math.sqrt(axis[i] * axis[i + 1]), 7)


def unseen_points(grid, intervals):
    rows, columns = grid["index_1"], grid["index_2"]
    return [Point(f"u{number}", interval_middle(rows, i), interval_middle(columns, j))
            for number, (i, j) in enumerate(intervals)]


def lvf_slice(cell_config, samples_config):
    """Row and column positions of a cell's LVF tables: the common slice unless the cell adds points."""
    common = samples_config["points"]["slice"]
    return cell_config.get("lvf_transitions", common), cell_config.get("lvf_loads", common)


def sample_points(testbench, samples_config):
    rows, columns = lvf_slice(testbench.config, samples_config)
    return grid_points(testbench.grid, rows, columns) + unseen_points(testbench.grid, samples_config["points"]["unseen"])


def sensitivity_points(testbench, samples_config):
    """The full shipped grid and the unseen points."""
    return grid_points(testbench.grid) + unseen_points(testbench.grid, samples_config["points"]["unseen"])


# an added training value lies at least this factor away from every judged value of its axis
ADDED_CLEARANCE = 1.2
# tokens of added values that lie off the shipped axis, in increasing order
OFF_GRID_TOKENS = "abcdefgh"


@dataclass
class TrainingGrid:
    """Axes and labels of the fit's training points, a regular grid of shipped positions and added values."""
    transitions: list
    loads: list
    labels: list

    def points(self):
        return [Point(self.labels[i][j], t, c) for i, t in enumerate(self.transitions) for j, c in enumerate(self.loads)]


def judged_values(testbench, samples_config, axis):
    """Values of one axis (0 transition, 1 load) at the held-out positions and at the unseen points."""
    shipped = testbench.grid[("index_1", "index_2")[axis]]
    unseen = unseen_points(testbench.grid, samples_config["points"]["unseen"])
    return sorted({shipped[p] for p in HELD_OUT_POSITIONS} | {(u.transition, u.load)[axis] for u in unseen})


def position_value(axis, position):
    """The axis value at a position; between shipped positions i and i + 1 the geometric blend of the two."""
    if not 0 <= position <= len(axis) - 1:
        raise ConfigError(f"position {position:g} lies outside the shipped axis of {len(axis)} values")
    i = min(int(math.floor(position)), len(axis) - 2)
    fraction = position - i
    if fraction == 0:
        return axis[i]
    if fraction == 1:
        return axis[i + 1]
    return round(axis[i] * (axis[i + 1] / axis[i]) ** fraction, 7)


def added_token(value, shipped, judged, name):
    """The label token of an added training value: its shipped position, or None for a value off the grid.

    A shipped value must not sit at a held-out position. A value off the grid must lie at least 20% away,
    as a ratio, from every judged value of its axis, so that no judged point is trained on.
    """
    if value in shipped:
        position = shipped.index(value)
        if position in HELD_OUT_POSITIONS:
            raise ConfigError(f"{name} {value:g} is shipped position {position}, which is held out")
        return str(position)
    if not shipped[0] < value < shipped[-1]:
        raise ConfigError(f"{name} {value:g} lies outside the shipped axis {shipped[0]:g} to {shipped[-1]:g}")
    near = [j for j in judged if max(value / j, j / value) < ADDED_CLEARANCE]
    if near:
        raise ConfigError(f"{name} {value:g} lies within 20% of the judged value {near[0]:g}")
    return None


def training_axis(testbench, samples_config, axis):
    """Values and label tokens of one axis of the training grid, increasing."""
    positions = list(samples_config["points"]["training"])
    held = sorted(set(positions) & set(HELD_OUT_POSITIONS))
    if held:
        raise ConfigError(f"positions {held} are held out and may not be trained")
    if positions != sorted(set(positions)):
        raise ConfigError(f"training positions {positions} must increase")
    shipped = list(testbench.grid[("index_1", "index_2")[axis]])
    added = list(samples_config["points"].get("training_added", []))
    if added != sorted(set(added)):
        raise ConfigError(f"training_added {added} must increase")
    judged = judged_values(testbench, samples_config, axis)
    entries = {shipped[p]: str(p) for p in positions}
    off_grid = []
    name = f"training_added on the {('transition', 'load')[axis]} axis:"
    for position in added:
        value = position_value(shipped, position)
        if value in entries:
            raise ConfigError(f"{name} {value:g} is already a training position")
        token = added_token(value, shipped, judged, name)
        if token is None:
            off_grid.append(value)
        else:
            entries[value] = token
    if len(off_grid) > len(OFF_GRID_TOKENS):
        raise ConfigError(f"training_added holds more than {len(OFF_GRID_TOKENS)} positions off the grid")
    entries.update(zip(off_grid, OFF_GRID_TOKENS))
    values = sorted(entries)
    return values, [entries[v] for v in values]


def training_grid(testbench, samples_config):
    """The training positions of samples.toml on both shipped axes, with the values added to each.

    A point whose two values are shipped is labelled g<row><column> as on the grid, one with a value
    off the grid x<token><token>, the off-grid token a letter in increasing order of the added values.
    """
    transitions, rows = training_axis(testbench, samples_config, 0)
    loads, columns = training_axis(testbench, samples_config, 1)
    labels = [[("g" if r.isdigit() and c.isdigit() else "x") + r + c for c in columns] for r in rows]
    return TrainingGrid(transitions, loads, labels)


def set_points(testbench, samples_config, set_name):
    """The points that one sample of a set measures."""
    if set_name == "training":
        return training_grid(testbench, samples_config).points()
    return sample_points(testbench, samples_config)
