import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches import carrier, held, pool
from model import measure

CODES = range(16)
TARGET_HZ = 38e6
SEARCH_TEMP = 25
SEARCH_VDD = 1.2
SEARCH_CODES = (2, 12)
# The two search periods differ by 24 to 29 % of their mean over the process corners (C_int from
# 0.78 to 1.38 C_nom, and the loop delay does not scale); below half of that the trim does not act.
LEAST_SPAN = 0.12
# The corner run carries the skew's edges after 40 ns of settling; a search run needs only three
# rising edges after it, and its slowest carrier (27.3 MHz in run Q, ss process at code 12) has
# them by 150 ns.
CORNER_STOP = "180n"
SEARCH_STOP = "150n"


def pins(code):
    """The trim pins held at a code through 200 ohm, as the logic's outputs drive them."""
    lines = [f"* trim code {code}"]
    for bit in (3, 2, 1, 0):
        lines.append(f"Rtrim{bit} trim{bit} {'vdd' if code >> bit & 1 else 0} 200")
    return "\n".join(lines) + "\n"


def search_header(run):
    """The corner's header with its temperature and supplies set to the production test's."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    for pattern, line in ((r"^\.temp\s.*$", f".temp {SEARCH_TEMP}"),
                          (r"^\.param\s+vdd\s*=.*$", f".param vdd={SEARCH_VDD}"),
                          (r"^\.param\s+vddd\s*=.*$", f".param vddd={SEARCH_VDD}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"the corner header has {count} lines like '{line.split()[0]}'")
    path = run / "search_header.spice"
    path.write_text(text)
    return (f".include {path}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {pool.STANDARD_CELLS}\n")


def carrier_deck(name, header, code, stop=CORNER_STOP):
    """The carrier deck (modulator at zero input, ring held) at a trim code."""
    title, _, body = (pool.ROOT / "benches/carrier.sp").read_text().partition("\n")
    body = (body.replace("$ROOT", str(pool.ROOT)).replace("$TRIM", pins(code)).replace("$NAME", name)
            .replace("$STOP", stop).replace("$HELD", held.block()))
    return f"{title}\n{header}{body}"


def nearest_code(first, second):
    """The code whose carrier, by the trim law, lies nearest the target.

    The period is linear in C_int and so in the code: each search run is (code, period).
    """
    (code_a, period_a), (code_b, period_b) = first, second
    slope = (period_b - period_a) / (code_b - code_a)

    def predicted(code):
        return 1 / (period_a + slope * (code - code_a))

    return min(CODES, key=lambda code: abs(predicted(code) - TARGET_HZ))


def choose(periods):
    """The code from two search runs ({code: period}), or None and the reason."""
    first, second = periods.items()
    span = abs(second[1] - first[1]) / ((first[1] + second[1]) / 2)
    if span < LEAST_SPAN:
        return None, f"the period moved by {100 * span:.1f} % between the search codes: the trim does not act"
    return nearest_code(first, second), ""


@dataclass
class Search:
    code: int = -1
    fc_trim_hz: float = 0.0
    periods: dict = field(default_factory=dict)
    failed: bool = False
    reason: str = ""

    @property
    def found(self):
        return self.code >= 0 and not self.failed

    def report(self):
        searched = ", ".join(f"code {code} {1e-6 / period:.3f} MHz" for code, period in self.periods.items())
        print(f"# trim search at {SEARCH_TEMP} C and {SEARCH_VDD} V: {searched or 'no period'}"
              + (f"; {self.reason}" if self.reason else ""))
        print(f"code = {self.code}")
        print(f"fc_trim_mhz = {1e-6 * self.fc_trim_hz:.4f}")


def _period(run, name):
    fc_hz, _ = carrier.frequency(measure.read_raw(run / f"{name}.raw", "transient"))
    return 1 / fc_hz


def search(run, priority):
    """Two carrier runs at the search codes, the code from the trim law, and a run at that code.

    Every run has the corner's process and mismatch sample at 25 C and 1.2 V. A simulation that
    fails sets failed; a carrier that can't be measured or a trim that does not act gives code -1.
    The runs queue for a core with the priority of the bench's runs that wait for them.
    """
    result = Search()
    header = search_header(run)
    names = [f"trim_search{code}" for code in SEARCH_CODES]
    with ThreadPoolExecutor(max_workers=len(SEARCH_CODES)) as threads:
        passed = list(threads.map(
            lambda item: pool.simulate(run, item[0], carrier_deck(item[0], header, item[1], SEARCH_STOP),
                                       priority),
            zip(names, SEARCH_CODES)))
    if not all(passed):
        result.failed = True
        result.reason = "a search run failed"
        return result
    try:
        for name, code in zip(names, SEARCH_CODES):
            result.periods[code] = _period(run, name)
    except measure.MeasureError as error:
        result.reason = f"search run: {error}"
        return result

    code, result.reason = choose(result.periods)
    if code is None:
        return result
    if code in result.periods:
        result.code, result.fc_trim_hz = code, 1 / result.periods[code]
        return result
    name = f"trim_code{code}"
    if not pool.simulate(run, name, carrier_deck(name, header, code, SEARCH_STOP), priority):
        result.failed = True
        result.reason = "the run at the chosen code failed"
        return result
    try:
        result.fc_trim_hz = 1 / _period(run, name)
    except measure.MeasureError as error:
        result.reason = f"run at the chosen code: {error}"
        return result
    result.code = code
    return result


def searched_code(run, priority, failing):
    """The code that a bench measures at, after the search; or None and the bench's exit status.

    A failed simulation exits non-zero; a trim that can't be found prints the bench's failing
    figures (R6) and exits zero, so that a fault is caught by a figure.
    """
    searched = search(run, priority)
    searched.report()
    if searched.failed:
        return None, 1
    if not searched.found:
        for line in failing:
            print(line)
        return None, 0
    return searched.code, 0
