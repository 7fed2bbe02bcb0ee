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


def with_q_error(values, error):
    """Complex values whose Q part is scaled by 1 + error."""
    return values.real + 1j * (1 + error) * values.imag


def sampled_response(plan, pole, drive, gain=3.0, delay=0.0, stop=3.05e-6, edge_offset=0.5e-9,
                     q_error_input=0.0):
    """Edges, sampling instants and the two-stage output y[n] = K x(t_n - delay) / (1 - p z^-1)^2.

    q_error_input scales the Q part of stage 1's input, as a gain error of stage 1's Q Gm would.
    """
    period = 1 / plan.fs
    count = int(stop / period)
    edges = edge_offset + period * np.arange(count)
    instants = edges - plan.sample_lead
    source = with_q_error(gain * drive(instants - delay), q_error_input)
    first = np.zeros(count, complex)
    second = np.zeros(count, complex)
    for n in range(count):
        first[n] = source[n] + (pole * first[n - 1] if n else 0)
        second[n] = first[n] + (pole * second[n - 1] if n else 0)
    return edges, instants, second


def ideal_table(plan, pole, gain=3.0, delay=0.0, stop=3.05e-6, swap=False, edge_offset=0.5e-9,
                q_error_input=0.0, offset=0j, drift=0j):
    """Table of the tone bench from the ideal filter, with an optional offset and drift (V/s) on its output."""
    def drive(time):
        return tone_stimulus(time, plan, swap=swap)

    edges, instants, output = sampled_response(plan, pole, drive, gain, delay, stop, edge_offset, q_error_input)

    # a swapped filter sees I and Q exchanged at its inputs and outputs
    if swap:
        output = 1j * np.conj(output)
    return bench_table(instants, edges, output, lambda time: tone_stimulus(time, plan), offset, drift)


def bench_table(instants, edges, output, stimulus, offset=0j, drift=0j):
    """Columns of the tone bench from the sampled complex output and the complex stimulus.

    offset + drift * time is added to the differential outputs between the samples as well.
    """
    count = len(edges)

    # points: sample instant, clock low just before the edge, clock high just after it
    times = np.concatenate([instants, edges - 0.05e-9, edges + 0.05e-9])
    clock = np.concatenate([np.zeros(count), np.zeros(count), np.full(count, 1.2)])
    held = np.concatenate([output, output, np.roll(output, -1)])
    order = np.argsort(times, kind="stable")
    times, clock, held = times[order], clock[order], held[order]
    held = held + offset + drift * times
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


def i_alone_drive(plan, amplitude=1e-3):
    """I carries 2A cos(wt) at the centre and Q nothing, so +3 and -3 MHz carry A each."""
    def drive(time):
        return 2 * amplitude * np.cos(2 * math.pi * plan.centre * time) + 0j
    return drive, (amplitude, amplitude)


def in_phase_drive(plan, amplitude=1e-3):
    """I = Q = 2 sqrt(2) A sin(wt), which puts A at +3 and -3 MHz and starts at a zero crossing."""
    peak = 2 * math.sqrt(2) * amplitude

    def drive(time):
        return (1 + 1j) * peak * np.sin(2 * math.pi * plan.centre * time)
    # sin = (e^jwt - e^-jwt) / 2j
    return drive, ((1 + 1j) * peak / 2j, -(1 + 1j) * peak / 2j)


def shared_window_table(plan, pole, drive, gain=3.0, q_error_input=0.0, q_error_output=0.0, stop=1.6e-6,
                        edge_offset=0.5e-9, offset=0j, drift=0j):
    """Table of a replay whose one window holds +3 and -3 MHz, from the drive of i_alone_drive or in_phase_drive.

    q_error_input scales the Q part of stage 1's input and q_error_output that of the filter's output.
    """
    function, _ = drive
    edges, instants, output = sampled_response(plan, pole, function, gain, stop=stop, edge_offset=edge_offset,
                                               q_error_input=q_error_input)
    return bench_table(instants, edges, with_q_error(output, q_error_output), function, offset, drift)


def i_alone_table(plan, pole, gain=3.0, q_error=0.0, amplitude=1e-3, stop=1.6e-6, edge_offset=0.5e-9):
    """Table of an I-only replay whose filter output carries a Q gain error, which mirrors each tone onto the other."""
    return shared_window_table(plan, pole, i_alone_drive(plan, amplitude), gain, q_error_output=q_error, stop=stop,
                               edge_offset=edge_offset)


def shared_window_read(plan, pole, drive, gain=3.0, q_error_input=0.0, q_error_output=0.0):
    """Gain and image in dB that a shared-window read of the ideal filter gives.

    A Q gain error e turns the filter into y = G1 x + G2 conj(x), with G1 = (1 + e/2) H and
    G2 = -(e/2) H for an error at the input, or G2(f) = -(e/2) conj(H(-f)) at the output. The read
    divides each output bin by its own stimulus, so the conj term of the other tone comes in with it.
    """
    def response(frequency):
        z = np.exp(-2j * math.pi * frequency / plan.fs)
        return gain / (1 - pole * z) ** 2

    if q_error_input and q_error_output:
        raise ValueError("the prediction takes one Q error at a time")

    def read(frequency, own, other):
        direct = response(frequency)
        mirror = 0j
        if q_error_input:
            direct *= 1 + q_error_input / 2
            mirror += -(q_error_input / 2) * response(frequency)
        if q_error_output:
            direct *= 1 + q_error_output / 2
            mirror += -(q_error_output / 2) * np.conj(response(-frequency))
        return (direct * own + mirror * np.conj(other)) / own

    _, (plus, minus) = drive
    wanted = read(plan.centre, plus, minus)
    image = read(plan.image, minus, plus)
    return 20 * math.log10(abs(wanted)), 20 * math.log10(abs(image))


def i_alone_rejection(plan, pole, gain=3.0, q_error=0.0):
    """Rejection that an I-only read predicts with a Q gain error at the filter's output."""
    gain_db, image_db = shared_window_read(plan, pole, i_alone_drive(plan), gain, q_error_output=q_error)
    return gain_db - image_db
