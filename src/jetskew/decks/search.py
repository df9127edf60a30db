"""The setup and hold search, as ngspice control-language lines that run inside one deck."""

from dataclasses import dataclass

# bracket and stopping rules of the search, s
TOLERANCE = 0.5e-12
MOST_TRANSIENTS = 16
OUTWARD_STEPS = 5

STAGE_LOW, STAGE_HIGH, STAGE_OUT_LOW, STAGE_OUT_HIGH, STAGE_INNER = range(5)


@dataclass
class Search:
    """One search for the least passing offset of a constrained edge.

    evaluate holds the lines that run one transient with the edge at offset $js_x and leave the
    criterion's figure in the variable js_fig: zero or less passes, and a larger offset passes more easily.
    """
    name: str
    low: float
    high: float
    evaluate: list

    def measures(self):
        return [self.name, f"{self.name}_transients"]


def _set(variable, expression):
    """Vectors belong to the plot of the last transient, so the state is kept in set variables."""
    return [f"let js_t = {expression}", f'set {variable} = "$&js_t"']


def search_lines(search, before=()):
    """The search, after lines that may clear js_ready (a reference run that failed) to skip it."""
    if not search.low < search.high:
        raise ValueError(f"{search.name}: bracket [{search.low}, {search.high}] is empty")
    name = search.name
    lines = [
        f"* search {name}",
        "set js_ready = 1",
        *before,
        "set js_n = 0",
        "set js_outward = 0",
        "set js_done = 0",
        "set js_last = 0",
        "set js_failed = 0",
        f"set js_stage = {STAGE_LOW}",
        f"set js_x = {search.low:.9g}",
        "if $js_ready eq 0",
        "set js_failed = 1",
        "end",
        f"repeat {MOST_TRANSIENTS}",
        "if $js_ready eq 0",
        "break",
        "end",
        *search.evaluate,
        "destroy all",
        *_set("js_n", "$js_n + 1"),

        # the first two transients set the bracket's ends
        f"if $js_stage eq {STAGE_LOW}",
        "set js_lo = $js_x",
        "set js_flo = $js_fig",
        f"set js_stage = {STAGE_HIGH}",
        f"set js_x = {search.high:.9g}",
        "continue",
        "end",
        f"if $js_stage eq {STAGE_HIGH}",
        "set js_hi = $js_x",
        "set js_fhi = $js_fig",
        "end",
        f"if $js_stage eq {STAGE_OUT_LOW}",
        "set js_lo = $js_x",
        "set js_flo = $js_fig",
        "end",
        f"if $js_stage eq {STAGE_OUT_HIGH}",
        "set js_hi = $js_x",
        "set js_fhi = $js_fig",
        "end",

        # Illinois: an end kept twice in a row has its figure halved
        f"if $js_stage eq {STAGE_INNER}",
        "if ($js_fig) > 0",
        "set js_lo = $js_x",
        "set js_flo = $js_fig",
        "if $js_last eq 1",
        *_set("js_fhi", "($js_fhi) / 2"),
        "end",
        "set js_last = 1",
        "else",
        "set js_hi = $js_x",
        "set js_fhi = $js_fig",
        "if $js_last eq -1",
        *_set("js_flo", "($js_flo) / 2"),
        "end",
        "set js_last = -1",
        "end",
        "end",

        # not bracketed: the end that agrees with the other moves outward by the bracket's width
        "set js_open = 1",
        "if ($js_flo) > 0",
        "if ($js_fhi) <= 0",
        "set js_open = 0",
        "end",
        "end",
        "if $js_open eq 1",
        f"if $js_outward eq {OUTWARD_STEPS}",
        f"echo search {name} failed: no bracket after {OUTWARD_STEPS} outward steps, ends $js_lo $js_hi",
        "set js_failed = 1",
        "break",
        "end",
        *_set("js_outward", "$js_outward + 1"),
        *_set("js_width", "($js_hi) - ($js_lo)"),
        "if ($js_flo) <= 0",
        "set js_hi = $js_lo",
        "set js_fhi = $js_flo",
        *_set("js_x", "($js_lo) - ($js_width)"),
        f"set js_stage = {STAGE_OUT_LOW}",
        "else",
        "set js_lo = $js_hi",
        "set js_flo = $js_fhi",
        *_set("js_x", "($js_hi) + ($js_width)"),
        f"set js_stage = {STAGE_OUT_HIGH}",
        "end",
        "continue",
        "end",

        # bracketed: stop at the tolerance, else take the next step
        *_set("js_width", "($js_hi) - ($js_lo)"),
        f"if ($js_width) <= {TOLERANCE:.9g}",
        "set js_done = 1",
        "break",
        "end",
        f"set js_stage = {STAGE_INNER}",
        *_set("js_x", "($js_hi) - ($js_fhi) * (($js_hi) - ($js_lo)) / (($js_fhi) - ($js_flo))"),

        # Near the boundary the output first slows and then stops, so the figure has a cliff or a flat
        # failing side. The step is bisection whenever the end figures differ by more than ten times or
        # the regula falsi point falls outside the middle half of the bracket.
        "set js_halve = 0",
        "if ($js_flo) > -10 * ($js_fhi)",
        "set js_halve = 1",
        "end",
        "if -($js_fhi) > 10 * ($js_flo)",
        "set js_halve = 1",
        "end",
        "if ($js_x) < ($js_lo) + 0.25 * ($js_width)",
        "set js_halve = 1",
        "end",
        "if ($js_x) > ($js_hi) - 0.25 * ($js_width)",
        "set js_halve = 1",
        "end",
        "if $js_halve eq 1",
        *_set("js_x", "(($js_hi) + ($js_lo)) / 2"),
        "end",
        "end",

        "if $js_done eq 1",
        f"let {name} = $js_hi",
        f"print {name}",
        "else",
        "if $js_failed eq 0",
        f"echo search {name} failed: not within {TOLERANCE * 1e12:g} ps after {MOST_TRANSIENTS} transients, bracket $js_lo $js_hi",
        "end",
        "end",
        f"let {name}_transients = $js_n",
        f"print {name}_transients",
    ]
    return lines
