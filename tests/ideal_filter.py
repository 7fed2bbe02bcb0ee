"""Waveform tables of an ideal two-pole complex filter, in the tone bench's format."""

import math

import numpy as np


def tone_stimulus(time, plan, amplitude=1e-3, swap=False):
    """Complex stimulus of the tone bench: wanted tones, then the image alone from the switch time."""
    phases = (0.0, 2.1, 4.2)
    first = sum(
        amplitude * np.exp(1j * (2 * math.pi * frequency * time + phase))
        for frequency, phase in zip(plan.wanted, phases)
    )
    second = amplitude * np.exp(1j * 2 * math.pi * plan.image * time)
    stimulus = np.where(time < plan.switch_time, first, second)
    return 1j * np.conj(stimulus) if swap else stimulus


def ideal_table(plan, pole, gain=3.0, delay=0.0, stop=3.05e-6, swap=False, edge_offset=0.5e-9):
    """Table with a sample each clock: y[n] = K x(t_n - delay) filtered by 1/(1 - p z^-1)^2."""
    period = 1 / plan.fs
    count = int(stop / period)
    edges = edge_offset + period * np.arange(count)
    instants = edges - plan.sample_lead

    # a swapped filter sees I and Q exchanged at its inputs and outputs
    drive = gain * tone_stimulus(instants - delay, plan, swap=swap)
    first = np.zeros(count, complex)
    second = np.zeros(count, complex)
    for n in range(count):
        first[n] = drive[n] + (pole * first[n - 1] if n else 0)
        second[n] = first[n] + (pole * second[n - 1] if n else 0)
    if swap:
        second = 1j * np.conj(second)

    return bench_table(instants, edges, second, lambda time: tone_stimulus(time, plan))


def bench_table(instants, edges, output, stimulus):
    """Columns of the tone bench from the sampled complex output and the complex stimulus."""
    count = len(edges)

    # points: sample instant, clock low just before the edge, clock high just after it
    times = np.concatenate([instants, edges - 0.05e-9, edges + 0.05e-9])
    clock = np.concatenate([np.zeros(count), np.zeros(count), np.full(count, 1.2)])
    held = np.concatenate([output, output, np.roll(output, -1)])
    order = np.argsort(times, kind="stable")
    times, clock, held = times[order], clock[order], held[order]
    source = stimulus(times)

    common = 0.3
    return {
        "time": times,
        "clk": clock,
        "outip": common + held.real / 2,
        "outin": common - held.real / 2,
        "outqp": common + held.imag / 2,
        "outqn": common - held.imag / 2,
        "srcip": 0.6 + source.real / 2,
        "srcin": 0.6 - source.real / 2,
        "srcqp": 0.6 + source.imag / 2,
        "srcqn": 0.6 - source.imag / 2,
    }


def write_table(table, path, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def analytic(plan, pole, gain=3.0, delay=0.0):
    """Expected gain, image and centre of the ideal table."""
    def response(frequency):
        z = np.exp(-2j * math.pi * frequency / plan.fs)
        return gain * np.exp(-2j * math.pi * frequency * delay) / (1 - pole * z) ** 2

    gain_db = 20 * math.log10(abs(response(plan.centre)))
    image_db = 20 * math.log10(abs(response(plan.image)))
    return gain_db, image_db, np.angle(pole) * plan.fs / (2 * math.pi)


def i_alone_table(plan, pole, gain=3.0, q_error=0.0, amplitude=1e-3, stop=1.6e-6, edge_offset=0.5e-9):
    """Table of the I-only replay: I carries 2A cos(wt) at the centre, Q none.

    The filter's Q output is scaled by 1 + q_error, a gain error that mirrors each tone onto the other.
    """
    period = 1 / plan.fs
    count = int(stop / period)
    edges = edge_offset + period * np.arange(count)
    instants = edges - plan.sample_lead

    def drive(time):
        return 2 * amplitude * np.cos(2 * math.pi * plan.centre * time) + 0j

    first = np.zeros(count, complex)
    second = np.zeros(count, complex)
    for n in range(count):
        first[n] = gain * drive(instants[n]) + (pole * first[n - 1] if n else 0)
        second[n] = first[n] + (pole * second[n - 1] if n else 0)
    second = second.real + 1j * (1 + q_error) * second.imag
    return bench_table(instants, edges, second, drive)


def i_alone_rejection(plan, pole, gain=3.0, q_error=0.0):
    """Rejection that an I-only read predicts: a Q gain of 1 + e gives (1 + e/2) y - (e/2) conj(y)."""
    def response(frequency):
        z = np.exp(-2j * math.pi * frequency / plan.fs)
        return gain / (1 - pole * z) ** 2

    wanted, image = response(plan.centre), response(plan.image)
    half = q_error / 2
    out_wanted = (1 + half) * wanted - half * np.conj(image)
    out_image = (1 + half) * image - half * np.conj(wanted)
    return 20 * math.log10(abs(out_wanted) / abs(out_image))
