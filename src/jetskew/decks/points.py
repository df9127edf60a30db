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


@dataclass
class TrainingGrid:
    """Axes and labels of the fit's training points, a regular grid of shipped positions."""
    transitions: list
    loads: list
    labels: list

    def points(self):
        return [Point(self.labels[i][j], t, c) for i, t in enumerate(self.transitions) for j, c in enumerate(self.loads)]


def training_grid(testbench, samples_config):
    """The training positions of samples.toml on both shipped axes.

    Training points off the grid were planned for where the sensitivities do not interpolate; they
    cannot close that gap (README, Sensitivity fit), so the grid holds shipped positions only.
    """
    positions = list(samples_config["points"]["training"])
    held = sorted(set(positions) & set(HELD_OUT_POSITIONS))
    if held:
        raise ConfigError(f"positions {held} are held out and may not be trained")
    if positions != sorted(set(positions)):
        raise ConfigError(f"training positions {positions} must increase")
    rows, columns = testbench.grid["index_1"], testbench.grid["index_2"]
    labels = [[f"g{i}{j}" for j in positions] for i in positions]
    return TrainingGrid([rows[i] for i in positions], [columns[j] for j in positions], labels)


def set_points(testbench, samples_config, set_name):
    """The points that one sample of a set measures."""
    if set_name == "training":
        return training_grid(testbench, samples_config).points()
    return sample_points(testbench, samples_config)
