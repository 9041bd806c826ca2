# ==============================================================================
# cycle.py: stated search cycle of a compiled array from its ctrl bench
# ==============================================================================
import importlib.util
import json
import math
import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
WORK     = ROOT / "build" / "views" / "compile" / "cycle"
VDD      = 1.08
POINTS   = (("ss", -40), ("ss", 125), ("sf", -40), ("sf", 125))   # the slowest process corners at both ends
STEP_PS  = 100          # the stated times are rounded up to this
LATCH_NS = 0.3          # MID to MATCH at 90 % through the latch, with room
HOLD_GUARD_NS = 0.5     # KEN's spread along the driver row, which the ctrl bench's lumped load leaves out (review H1)
CHECK_PASSES = 5        # runs at the stated cycle, each raising it a step where a point is not clean
LOW_ORDERINGS  = ("ken_takes_mask", "eval_before_rst")
HIGH_ORDERINGS = ("chain_before_fall",)
MAX_HIGH_NS = 5.0       # the specification's search time
MAX_LOW_NS  = 10.0
# The runs that measure the cycle are clocked at the bound, so that every ROM within it runs unhurried there
RELAXED_HIGH_PS = int(MAX_HIGH_NS * 1000)
RELAXED_LOW_PS  = int(MAX_LOW_NS * 1000)


class CycleError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    high_ps: int
    low_ps: int
    hold_ps: int
    points: dict = field(default_factory=dict, compare=False)   # {point: {figure: ns}} of the runs

    @property
    def period_ps(self):
        return self.high_ps + self.low_ps

    def record(self):
        points = {point: dict(sorted(figures.items())) for point, figures in sorted(self.points.items())}
        return {"high_ps": self.high_ps, "low_ps": self.low_ps, "hold_ps": self.hold_ps, "points": points}


def from_record(record):
    try:
        cycle = Cycle(int(record["high_ps"]), int(record["low_ps"]), int(record["hold_ps"]), dict(record.get("points", {})))
    except (KeyError, TypeError, ValueError) as error:
        raise CycleError(f"a kept cycle needs high_ps, low_ps and hold_ps ({error})") from None
    return within_bound(cycle)


def _post():
    spec = importlib.util.spec_from_file_location("ctrl_post", ROOT / "benches" / "ctrl_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _up(value_ns):
    return int(math.ceil(round(value_ns * 1000 / STEP_PS, 6)) * STEP_PS)


def search_ps(points, sum_to_mid_ns):
    """CLK rising to MATCH at 90 %: the slowest line at its worst point, SUM to MID and the latch, rounded up
    to 1 ps."""
    if not points:
        raise CycleError("no ctrl run to state a search time from")
    try:
        line = max(float(figures["t_line_ns"]) for figures in points.values())
    except (KeyError, TypeError, ValueError) as error:
        raise CycleError(f"a ctrl point without a line settling time ({error})") from None
    return int(math.ceil(round((line + sum_to_mid_ns + LATCH_NS) * 1000, 6)))


def search_under_high(cycle, sum_to_mid_ns):
    """The search time of a stated cycle; refused where it does not lie under the least CLK high."""
    found = search_ps(cycle.points, sum_to_mid_ns)
    if found >= cycle.high_ps:
        raise CycleError(f"the search time of {found / 1000:g} ns does not lie under the least CLK high of "
                         f"{cycle.high_ps / 1000:g} ns, so MATCH would not be valid when CLK falls")
    return found


def stated(points, sum_to_mid_ns):
    """The cycle from each point's ctrl figures: CLK low for EVAL and KEN, CLK high for the slowest line and the
    detector and for the delay chain to pass PHI's rise, and the hold for KEN to shut, each at its worst point
    and rounded up."""
    if not points:
        raise CycleError("no ctrl run to state a cycle from")
    worst = lambda name: max(figures[name] for figures in points.values())
    # CLK high is the first step above the search time, so that MATCH is valid before CLK falls
    high = max((search_ps(points, sum_to_mid_ns) // STEP_PS + 1) * STEP_PS, _up(worst("t_chain_ns")))
    low = _up(worst("t_low_min_ns"))
    hold = _up(worst("t_ken_shut_ns") + HOLD_GUARD_NS)
    return Cycle(high, low, hold, points)


def checked(cycle, run_at):
    """The cycle raised a step at a time until the ctrl runs clean at every point when clocked at it.

    A margin measured on the unhurried cycle moves one for one with CLK low or high only as long as the
    edges of one cycle leave the next alone; a shorter cycle can move them by tens of ps. run_at(cycle)
    gives {point: future of (margins, delays, violations)}."""
    for _ in range(CHECK_PASSES):
        faults = {point: future.result()[2] for point, future in run_at(cycle).items()}
        names = {line.split(":", 1)[1].split()[0] for lines in faults.values() for line in lines}
        if not names:
            return cycle
        others = names - set(LOW_ORDERINGS) - set(HIGH_ORDERINGS)
        if others:
            point, lines = next((point, lines) for point, lines in faults.items() if lines)
            raise CycleError(f"at its stated cycle, CLK high {cycle.high_ps / 1000:g} ns and low {cycle.low_ps / 1000:g} ns, "
                             f"the ctrl run at {point} C breaks an ordering that no cycle mends: {lines[0]}")
        cycle = Cycle(cycle.high_ps + STEP_PS * bool(names & set(HIGH_ORDERINGS)),
                      cycle.low_ps + STEP_PS * bool(names & set(LOW_ORDERINGS)), cycle.hold_ps, cycle.points)
    raise CycleError(f"the ctrl runs were not clean at the stated cycle after {CHECK_PASSES} steps, at CLK high "
                     f"{cycle.high_ps / 1000:g} ns and low {cycle.low_ps / 1000:g} ns")


def within_bound(cycle):
    if cycle.high_ps > MAX_HIGH_NS * 1000 or cycle.low_ps > MAX_LOW_NS * 1000:
        raise CycleError(f"the stated cycle, CLK high {cycle.high_ps / 1000:g} ns and low {cycle.low_ps / 1000:g} ns, "
                         f"passes the bound of {MAX_HIGH_NS:g} ns high and {MAX_LOW_NS:g} ns low")
    return cycle


def header(process, temp, netlists):
    return [f"* ctrl cycle run at {process}, {VDD} V, {temp} C", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
            f".param vdd={VDD}"] + [f".include {path}" for path in netlists]


def ctrl_run(compiled, rom_path, folder, netlists, process, temp, high_ps, low_ps):
    """(margins, delays, violations) of the ctrl deck clocked high_ps and low_ps, at one point, in folder."""
    from isearchsizer import characterise, driver_benches
    spiceinit = characterise.kit_environment()
    body = driver_benches.ctrl_deck(rom_path, compiled, high_ps, low_ps)
    deck_text = "\n".join(header(process, temp, netlists)) + "\n" + body.split("\n", 1)[1]
    job = characterise.Job(Path(folder) / f"{process}_{temp}_{high_ps}_{low_ps}", deck_text)
    characterise.run(job, spiceinit)
    post = _post()
    (job.folder / "ctrl.sp").write_text(body)
    try:
        cycles, period = post.read_clock(job.folder / "ctrl.sp")
        values = post.word_post.read_log(job.folder / "deck.log", post.OWN_NAME)
        return post.figures(values, cycles, period)
    except post.PostError as error:
        raise CycleError(f"the ctrl run at {process}, {VDD} V, {temp} C: {error}") from None


def run_point(compiled, rom_path, folder, netlists, process, temp):
    _, delays, violations = ctrl_run(compiled, rom_path, folder, netlists, process, temp, RELAXED_HIGH_PS, RELAXED_LOW_PS)
    if violations:
        raise CycleError(f"the ctrl run at {process}, {VDD} V, {temp} C, clocked at the bound of {MAX_HIGH_NS:g} ns high "
                         f"and {MAX_LOW_NS:g} ns low: {violations[0]}")
    return {name: round(value, 3) for name, value in delays.items()}


def measure(compiled, rom_path, signoff, key, writer, work=None):
    """The stated cycle of a compile whose drives have settled, from ctrl runs at POINTS on the extracted
    carom_ctrl and drivers, kept under work by key, the drawing's."""
    from isearchsizer import characterise, settle
    work = Path(work or WORK)
    kept = work / f"{key}.json"
    if kept.is_file():
        return from_record(json.loads(kept.read_text()))

    work.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="cycle-", dir=work))
    try:
        library = compiled.cells
        parts = [cell.name for cell in library if cell.name.startswith(("carom_ctrl", "carom_bldrv", "carom_xldrv"))]
        settle.draw_and_extract_library(library, folder, "the compiled array's ctrl and drivers",
                                        f"{compiled.rom.path}, for its cycle", signoff, writer, also=parts)
        netlists = [str((folder / "extracted" / f"{name}.spice").resolve()) for name in parts]
        with ThreadPoolExecutor(max_workers=min(len(POINTS), len(os.sched_getaffinity(0)))) as pool:
            futures = {f"{process} {temp}": pool.submit(run_point, compiled, rom_path, folder, netlists, process, temp)
                       for process, temp in POINTS}
            points = {point: future.result() for point, future in futures.items()}
            cycle = checked(stated(points, float(compiled.sizing["predicted"]["sum_to_mid_ns"])),
                            lambda trial: {f"{process} {temp}": pool.submit(ctrl_run, compiled, rom_path, folder, netlists,
                                                                           process, temp, trial.high_ps, trial.low_ps)
                                           for process, temp in POINTS})
    except (settle.ExtractError, characterise.CharacteriseError) as error:
        raise CycleError(str(error)) from None
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    partial = kept.with_suffix(f".{os.getpid()}")
    partial.write_text(json.dumps(cycle.record(), sort_keys=True, indent=1))
    os.replace(partial, kept)
    return within_bound(cycle)
