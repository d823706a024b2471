"""The loop-time bench: its schedule, and the figures read from its table."""

from asaprim.dnl import HALVES
from asaprim.measure import MeasureError, read_wrdata

from .sar import BITS

CODES = [f"d{bit}" for bit in range(BITS - 1, -1, -1)]
COLUMNS = ["clk", "done", "cmpclk", "rdy", "vddg", "outp"] + CODES + ["supply"]

# The header stands in as 228 Ohm, a 22 um high-Vt pfet at ss, 1.62 V and -20 C (review R8), with 0.5 pF
# on VDDG besides the domain's own.
LOOP = dict(vin_lsb=100.3, header_ohm=228, vddg_cap="0.5p",
            t_fall="2n", t_fall_end="2.05n", t_rise="42n", t_rise_end="42.05n", step="50p", stop="160n")
T_RISE = 42.05e-9


def leak_deck(gmin="1e-15"):
    """The entry of the sleep-leakage deck for tsense.benches.DECKS."""
    return "sar_leak.sp.j2", dict(gmin=gmin, codes=CODES, halves=HALVES)


def loop_deck():
    """The entry of the loop deck for tsense.benches.DECKS: (template, values)."""
    saved = " ".join(f"v({net})" for net in CODES)
    return "sar_loop.sp.j2", dict(LOOP, codes=CODES, halves=HALVES, saved=saved)


def crossings(times, values, level):
    """The times at which values cross level, each as (time, rising), interpolated."""
    found = []
    for index in range(1, len(values)):
        low, high = values[index - 1], values[index]
        if (low < level) != (high < level):
            fraction = (level - low) / (high - low)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), high > low))
    return found


def rising(times, values, level, after=0.0):
    return [time for time, up in crossings(times, values, level) if up and time > after]


def loop_figures(table, vdd):
    """CLK rising to DONE rising, the mean decision time, the spread of VDDG over the comparator clocks that
    follow a DAC step (the second to the ninth), and the energy from VDD over the conversion, from the bench's
    columns (name -> list; the time column is 'time'). The spread leaves out VDDG's steady drop across the
    header while the loop runs, which is common to both sides of the DAC."""
    for name in ["time"] + COLUMNS:
        if name not in table or len(table[name]) != len(table["time"]) or len(table[name]) < 2:
            raise MeasureError(f"sar_loop: column {name} is missing or short")
    times = table["time"]
    half = vdd / 2
    start = rising(times, table["clk"], half)
    if not start:
        raise MeasureError("sar_loop: CLK never rises")
    start = start[-1]
    done = rising(times, table["done"], half, start)
    if not done:
        raise MeasureError("sar_loop: DONE never rises after CLK")
    clocks = rising(times, table["cmpclk"], table["vddg"][0] / 2, start)
    readies = rising(times, table["rdy"], table["vddg"][0] / 2, start)
    clocks = [time for time in clocks if time < done[0]]
    if len(clocks) != BITS or len(readies) < BITS:
        raise MeasureError(f"sar_loop: {len(clocks)} comparator clocks and {len(readies)} ready edges before "
                           f"DONE, not {BITS}")
    vddg = [value_at(times, table["vddg"], time) for time in clocks[1:]]
    error = max(vddg) - min(vddg)
    return {"loop_ns": (done[0] - start) * 1e9, "vddg_error_mv": error * 1e3,
            "decision_ns": (readies[BITS - 1] - start) * 1e9 / BITS,
            "energy_pj": vdd * charge(times, table["supply"], start, done[0]) * 1e12}


def charge(times, currents, start, stop):
    """The charge drawn from the supply from start to stop, trapezoidal; ngspice gives a source's current
    into its positive terminal, so a supply reads negative."""
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            middle = (low + high) / 2
            total -= (high - low) * value_at(times, currents, middle)
    return total


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise MeasureError(f"sar_loop: no sample at {time:.4g} s")



def read_table(path):
    """The bench's wrdata table as columns: 'time', then one a name of COLUMNS."""
    time, values = read_wrdata(path, len(COLUMNS))
    return {"time": time, **dict(zip(COLUMNS, values))}
