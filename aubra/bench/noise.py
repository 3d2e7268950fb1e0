# ==============================================================================
# aubra/bench/noise.py
# Noise figure of the LNA core and its shares
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

from ..netlist import render
from . import (BenchError, parse_figures, read_wrdata, run_ngspice, spice_number,
               write_whole)
from .lna import (BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, CENTRE_HZ, FRONT_END, FULL_GAIN,
                  REFERENCE_OHM, BiasInputs, add_bias_argument, add_cell_argument,
                  add_word_argument, band_indices, bias_inputs, check_increasing,
                  check_reference, deck_values, ghz, pad_capacitance, point_at)

HELP    = ("noise figure of lna or lna_core from a 50 ohm source at 290 K, and each device's "
           "share")
FIGURES = ["nf_max_db", "nf_4g_db"]

BOLTZMANN     = 1.380649e-23    # J/K
T0_K          = 290.0           # the noise figure's source temperature
ZERO_C_K      = 273.15
SOURCE        = "rsrc"          # the source resistor as ngspice names it
TABLE         = "noise.dat"
SHARES        = "noise_shares.csv"
SCALE         = "frequency"
INPUT_TOTAL   = "inoise_spectrum"
OUTPUT_TOTAL  = "onoise_spectrum"
OUTPUT_PREFIX = "onoise"
CORE_INSTANCE = "xcore"         # the core inside lna
AGREEMENT     = 1e-4            # relative, between two reckonings of one noise


def add_arguments(parser) -> None:
    add_cell_argument(parser)
    add_word_argument(parser)
    add_bias_argument(parser)


def deck(env: dict, bias: BiasInputs, cpad_f: float, cell: str = FRONT_END,
         word: int = FULL_GAIN) -> str:
    return render("bench_noise.sp.j2", **deck_values(env, bias, cpad_f, cell, word),
                  reference_ohm=spice_number(REFERENCE_OHM), band_points=BAND_POINTS,
                  band_start_hz=spice_number(BAND_START_HZ),
                  band_stop_hz=spice_number(BAND_STOP_HZ), table=TABLE)


# ------------------------------------------------------------------------------
# Noise table
# ------------------------------------------------------------------------------

def read_table(path: Path) -> tuple[list[float], dict[str, list[float]]]:
    """wrdata's table of the noise1 plot: frequencies, then each vector by name, V/sqrt(Hz)."""
    path = Path(path)

    def check(head):
        if head[0] != SCALE:
            raise BenchError(f"{path.name} has no header line of vector names")
    head, rows = read_wrdata(path, check)
    for values in rows:
        for name, value in zip(head, values):
            if not math.isfinite(value):
                raise BenchError(f"{path.name}: {name} is {value} at "
                                 f"{ghz(values[0])}, not finite")
    if not rows:
        raise BenchError(f"{path.name} holds no frequency point")
    frequencies = [row[0] for row in rows]
    columns: dict[str, list[float]] = {}
    for k, name in enumerate(head[1:], start=1):
        values = [row[k] for row in rows]
        # The scale comes twice when wrdata writes all vectors
        if name == SCALE:
            if values != frequencies:
                raise BenchError(f"{path.name}: two frequency columns differ")
            continue
        if name in columns:
            raise BenchError(f"{path.name}: vector {name} comes twice")
        columns[name] = values
    for name in (INPUT_TOTAL, OUTPUT_TOTAL):
        if name not in columns:
            raise BenchError(f"{path.name} holds no {name}")
    check_increasing(frequencies, path.name)
    return frequencies, columns


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def devices(columns: dict[str, list[float]]) -> dict[str, list[str]]:
    """Each noisy device's vectors, its total first: a generator's is the total's name, '.' or
    '_' and one word (onoise.m.x1.m1.id under onoise.m.x1.m1, onoise_rsrc_thermal)."""
    names = [name for name in columns
             if name.startswith(OUTPUT_PREFIX) and name != OUTPUT_TOTAL]
    totals = {name[len(OUTPUT_PREFIX) + 1:]: name for name in names
              if name[len(OUTPUT_PREFIX):][:1] in (".", "_")}
    if len(totals) != len(names):
        odd = sorted(set(names) - set(totals.values()))
        raise BenchError(f"noise vector {odd[0]} is not named onoise.DEVICE or onoise_DEVICE")
    owners = {}
    for key in totals:
        for separator in (".", "_"):
            head, found, tail = key.rpartition(separator)
            if found and tail and head in totals:
                owners[key] = head
                break
    result = {key: [name] for key, name in totals.items() if key not in owners}
    for key, owner in sorted(owners.items()):
        if owner in owners:
            raise BenchError(f"noise vector {totals[key]} reads as a generator of "
                             f"{totals[owner]}, itself a generator")
        result[owner].append(totals[key])
    return result


def instance(device: str) -> str:
    """The element of the bench, or the instance under the cell X1 that device belongs to:
    a core device by its own name, whether X1 is the core or lna, a bias block device by its
    path from lna (xbias.xreference.xmptat_a)."""
    parts = device.split(".")
    if len(parts) == 1:
        return device
    if len(parts) < 3 or parts[1] != "x1":
        raise BenchError(f"noise of {device} belongs to neither the bench nor its cell X1")
    inner = parts[2:]
    # the subcircuit instances down to the kit device
    stop = next((k for k, part in enumerate(inner) if not part.startswith("x")), len(inner))
    chain = inner[:stop]
    if not chain:
        return inner[0]
    if chain[0] == CORE_INSTANCE and len(chain) > 1:
        chain = chain[1:]
    return ".".join(chain)


def shares(columns: dict[str, list[float]], index: int) -> dict[str, float]:
    """Each instance's output noise at point index, V^2/Hz: its devices' generators, each
    squared, summed, and held to the total."""
    result: dict[str, float] = {}
    for device, vectors in devices(columns).items():
        total = columns[vectors[0]][index] ** 2
        power = sum(columns[name][index] ** 2 for name in vectors[1:]) if vectors[1:] else total
        if not math.isclose(power, total, rel_tol=AGREEMENT, abs_tol=1e-40):
            raise BenchError(f"noise of {device}: its generators sum to {power:.6g} V^2/Hz, "
                             f"its total is {total:.6g} V^2/Hz")
        name = instance(device)
        result[name] = result.get(name, 0.0) + power
    if SOURCE not in result:
        raise BenchError(f"the noise table holds no noise of the source resistor {SOURCE}")
    output = columns[OUTPUT_TOTAL][index] ** 2
    if not math.isclose(sum(result.values()), output, rel_tol=AGREEMENT, abs_tol=1e-40):
        raise BenchError(f"the devices' noise sums to {sum(result.values()):.6g} V^2/Hz, the "
                         f"output noise is {output:.6g} V^2/Hz")
    return result


# ------------------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------------------

def noise_factor(input_v2_hz: float, temp_k: float, source_ohm: float = REFERENCE_OHM) -> float:
    """F of a source at 290 K, from the noise at the source's EMF of a run at temp_k: the
    source's 4kT Rs swapped for 4kT0 Rs."""
    source = 4 * BOLTZMANN * temp_k * source_ohm
    reference = 4 * BOLTZMANN * T0_K * source_ohm
    return (input_v2_hz - source + reference) / reference


def noise_factor_at_output(output_v2_hz: float, source_v2_hz: float, temp_k: float) -> float:
    """F from the output noise and the source's part of it at temp_k, referred to 290 K."""
    reference = source_v2_hz * T0_K / temp_k
    return (output_v2_hz - source_v2_hz + reference) / reference


def factors(frequencies, columns, temp_k: float) -> list[float]:
    """F at each point, where its input and output forms agree."""
    result = []
    for k, f_hz in enumerate(frequencies):
        by_input = noise_factor(columns[INPUT_TOTAL][k] ** 2, temp_k)
        source = shares(columns, k)[SOURCE]
        by_output = noise_factor_at_output(columns[OUTPUT_TOTAL][k] ** 2, source, temp_k)
        if not math.isclose(by_input, by_output, rel_tol=AGREEMENT):
            raise BenchError(f"at {ghz(f_hz)} the noise factor is {by_input:.6g} from the input "
                             f"noise and {by_output:.6g} from the output noise: the source's "
                             f"noise is not 4kT Rs at {temp_k:g} K")
        result.append(by_input)
    return result


def check_temperature_k(temp_k: float, temp_c: float) -> None:
    if not math.isclose(temp_k, temp_c + ZERO_C_K, rel_tol=0, abs_tol=1e-3):
        raise BenchError(f"ngspice's temper gives {temp_k:g} K, the corner is at "
                         f"{temp_c + ZERO_C_K:g} K")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def share_rows(columns, index: int, temp_k: float) -> list[tuple[str, float, float]]:
    """(instance, output noise V^2/Hz, added noise factor) at index, the source first at
    290 K, then the largest first."""
    found = shares(columns, index)
    reference = found.pop(SOURCE) * T0_K / temp_k
    rows = sorted(((name, power, power / reference) for name, power in found.items()),
                  key=lambda row: (-row[1], row[0]))
    return [(f"{SOURCE} at 290 K", reference, 1.0)] + rows


def write_shares(path: Path, rows, corner: str, f_hz: float, nf_db: float) -> None:
    lines = [f"# generated by python3 -m aubra.bench noise under signoff, corner {corner}, at "
             f"{ghz(f_hz)}, the band's worst noise figure, {nf_db:.4g} dB; do not edit",
             "instance,output_noise_v2_hz,noise_factor"]
    lines += [f"{name},{power:.6g},{factor:.6g}" for name, power, factor in rows]
    write_whole(path, "\n".join(lines) + "\n")


def figures(frequencies, columns, temp_k: float) -> tuple[dict[str, float], int]:
    """nf_max_db and nf_4g_db, and the index of the band's worst point."""
    inside = band_indices(frequencies, TABLE)
    centre = point_at(frequencies, CENTRE_HZ, TABLE)
    values = factors(frequencies, columns, temp_k)
    worst = max(inside, key=lambda k: (values[k], -k))
    return ({"nf_max_db": 10 * math.log10(values[worst]),
             "nf_4g_db":  10 * math.log10(values[centre])}, worst)


def run(env: dict, args) -> dict[str, float]:
    cpad_f = pad_capacitance()
    bias = bias_inputs(env, args)
    run_dir = Path(env["SIGNOFF_DIR"])
    (run_dir / TABLE).unlink(missing_ok=True)
    text = run_ngspice(deck(env, bias, cpad_f, args.cell, args.word), run_dir, "noise",
                       env["SIGNOFF_TEMP"])
    check_reference(text, args.cell, env["SIGNOFF_VDD"])
    temp_k = parse_figures(text, ["temp_k"])["temp_k"]
    check_temperature_k(temp_k, env["SIGNOFF_TEMP"])
    frequencies, columns = read_table(run_dir / TABLE)
    result, worst = figures(frequencies, columns, temp_k)
    write_shares(run_dir / SHARES, share_rows(columns, worst, temp_k), env["SIGNOFF_CORNER"],
                 frequencies[worst], result["nf_max_db"])
    return result
