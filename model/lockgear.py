# ------------------------------------------------------------------------------------------------
# lockgear.py: plant and lock gear compiled for long locked runs
# ------------------------------------------------------------------------------------------------
import math

import numba
import numpy as np

from .logic import (ACC_MAX, CODE_LSB, COUNT_DELAY, DRIFT, E_SAT, FRAC_W, LOCK_COUNT, OUT_COUNT, RAIL_LOCK,
                    SAMPLE_DELAY, SILENT)
from .params import RATES
from .plant import MAX_EDGES, TRIM_CURVE, _interp, advance_ring

CHUNK     = 1 << 16                 # cycles a call, with their normal draws

# kernel status
DONE      = 0                       # ran to the end of its cycles
HANDBACK  = 1                       # the next edge leaves the plain lock gear
TOO_MANY  = 2                       # more DIV edges in a cycle than the divider can give


# ------------------------------------------------------------------------------------------------
# kernel
# ------------------------------------------------------------------------------------------------
@numba.njit(cache=False)
def _flicker_sum(values):
    total = (((values[0] + values[1]) + (values[2] + values[3]))
             + ((values[4] + values[5]) + (values[6] + values[7])))
    for j in range(8, values.shape[0]):
        total += values[j]
    return total


@numba.njit(cache=False)
def _div_level(t, edges, count, earlier, earlier_count, t_ref):
    """DIV at t after this REF edge from this cycle's edges and the last cycle's, as logic.py reads it."""
    half = t_ref / 2
    for j in range(count):
        if edges[j] <= t < edges[j] + half:
            return 1
    for j in range(earlier_count):
        edge = earlier[j] - t_ref
        if edge <= t < edge + half:
            return 1
    return 0


@numba.njit(cache=False)
def _cycles(ratios, shifts, output, first, normals, drawn, tables, constants, flags, plant_state, logic_state,
            flicker, gm_history, gm_head, ctrl_history, ctrl_head, pending_t, pending_m, edges, div_edges,
            previous, counts, samples, low, high, held):
    """Plant.step and Sequencer.step in the lock gear, one REF edge an entry of ratios from first.

    Each edge k comes shifts[k] late and, where output is not empty, output[k] takes the ring's
    phase against the unshifted edge as rows.run gives it. Every operation follows the Python
    path's order, so the floats agree to the last bit. It stops ahead of an edge at which the
    silence check or the lock watch acts (LOCK set, or lost), which the Python path then takes.
    """
    s_phase, s_step, dac_i, curve_v, curve_i, gm_kernel, ring_i, ring_f, flicker_a, flicker_b = tables
    (t_ref, refrx_jitter, gain_refrx, window_delay, decay, window_gain, kick, strobe_decay, cmp_offset,
     dac_sigma, gain_dac, f_offset, f_scale, noise_carrier, white_sigma, gain_ring, det_sigma, gm_trim,
     gm_curve, gain_det, leak_tau, gm_offset, rc_tau, ctrl_tau, ctrl_lag_fraction, modulus, div_delay,
     mid_s, late_s) = constants
    noise, ctrl_lag, ki, watch, lock = flags
    theta, next_div, held_v, dac_node, ctrl_i, f_last, window_last = plant_state
    plant_cycle, pending = logic_state[0], logic_state[1]
    (acc, sd, cells, error, error_ref, decisions, rail_run, out_run, lock_run, silent_run, timer,
     logic_cycle, dec_last, previous_count, early, in_window, error_next) = logic_state[2:]
    sections = flicker.shape[0]
    draws = 4 + sections
    status = DONE
    k = first
    while k < ratios.shape[0]:
        if (silent_run == SILENT or out_run == OUT_COUNT or abs(error - error_ref) >= DRIFT
                or rail_run == RAIL_LOCK or (watch and lock_run == LOCK_COUNT)):
            status = HANDBACK
            break
        if noise and drawn + draws > normals.shape[0]:
            break

        # REF edge and window
        t_edge = plant_cycle * t_ref + shifts[k]
        if noise:
            t_edge += normals[drawn] * refrx_jitter * gain_refrx
        t_window = t_edge + window_delay
        theta += f_last * (t_window - window_last - t_ref)
        window_last = t_window
        theta_window = theta

        # detector and comparator
        nearest = theta - np.rint(theta)
        phase = -2 * math.pi * nearest
        wrapped = (phase + math.pi) % (2 * math.pi) - math.pi
        held_v = held_v * decay + _interp(wrapped, s_phase, s_step) * window_gain
        theta += kick
        dec = 1 if held_v * strobe_decay > cmp_offset else 0

        # DAC target, noise
        target = dac_i[cells]
        f_noise = f_offset
        scale = f_scale * ratios[k]
        if noise:
            target += normals[drawn + 1] * dac_sigma * gain_dac
            carrier = max(f_last, 1.0) / noise_carrier
            for j in range(sections):
                flicker[j] = flicker[j] * flicker_a[j] + flicker_b[j] * normals[drawn + 2 + j]
            white = normals[drawn + draws - 2] * white_sigma
            f_noise += (white + _flicker_sum(flicker)) * carrier * gain_ring
            det_a = normals[drawn + draws - 1] * det_sigma * gm_trim / gm_curve
            target += det_a * gain_det
            drawn += draws

        # ring
        theta_start = theta
        theta, next_div, count, _, _, dac_node, ctrl_i = advance_ring(
            theta, t_window, t_ref, held_v, leak_tau, gm_trim / gm_curve, gm_offset, curve_v, curve_i,
            gm_kernel, gm_history, gm_head, target, dac_node, rc_tau, ctrl_i, ctrl_tau, ctrl_history,
            ctrl_head, ctrl_lag, ctrl_lag_fraction, ring_i, ring_f, scale, f_noise, next_div, modulus,
            edges)
        if count >= MAX_EDGES:
            status = TOO_MANY
            break
        f_last = (theta - theta_start) / t_ref
        if output.shape[0] > 0:
            omega = 2 * math.pi * max((theta - theta_window) / t_ref, 1.0)
            output[k] = phase + omega * shifts[k]

        # DIV edges due in this cycle
        for j in range(count):
            pending_t[pending] = edges[j] + div_delay
            pending_m[pending] = int(modulus)
            pending += 1
        end = t_edge + t_ref
        due = 0
        kept = 0
        for j in range(pending):
            if pending_t[j] < end:
                div_edges[due] = max(pending_t[j] - t_edge, 0.0)
                due += 1
            else:
                pending_t[kept] = pending_t[j]
                pending_m[kept] = pending_m[j]
                kept += 1
        pending = kept
        plant_cycle += 1

        # synchronisers
        at_ref = _div_level(0.0, div_edges, 0, previous, previous_count, t_ref)
        at_mid = _div_level(mid_s, div_edges, due, previous, previous_count, t_ref)
        at_late = _div_level(late_s, div_edges, due, previous, previous_count, t_ref)
        for j in range(due):
            previous[j] = div_edges[j]
        previous_count = due
        count_in = counts[0]
        for j in range(COUNT_DELAY - 1):
            counts[j] = counts[j + 1]
        counts[COUNT_DELAY - 1] = due
        popped_ref, popped_mid, popped_late = samples[0, 0], samples[0, 1], samples[0, 2]
        for j in range(SAMPLE_DELAY - 1):
            samples[j, :] = samples[j + 1, :]
        samples[SAMPLE_DELAY - 1, 0] = at_ref
        samples[SAMPLE_DELAY - 1, 1] = at_mid
        samples[SAMPLE_DELAY - 1, 2] = at_late
        logic_cycle += 1
        early = popped_mid
        in_window = 1 if popped_ref == 0 and popped_late != 0 else 0
        error_next = max(-E_SAT, min(E_SAT, error + 1 - count_in))

        # lock gear and modulator
        acc_next = max(0, min(ACC_MAX, acc + ki if dec else acc - ki))
        total = sd + (acc & (CODE_LSB - 1))
        sd = total & (CODE_LSB - 1)
        cells_next = min(63, (acc >> FRAC_W) + (total >> FRAC_W))

        # lock watch
        timer += 1
        silent_run = 0 if count_in else min(SILENT, silent_run + 1)
        at_rail = cells == 0 or cells == 63
        good = in_window != 0 and error == error_ref and not at_rail
        error = error_next
        decisions = min(511, decisions + 1)
        rail_run = min(RAIL_LOCK, rail_run + 1) if at_rail else 0
        out_run = 0 if in_window else min(OUT_COUNT, out_run + 1)
        lock_run = min(LOCK_COUNT, lock_run + 1) if good else 0

        acc = acc_next
        cells = cells_next
        dec_last = dec
        low = min(low, acc)
        high = max(high, acc)
        held = held and lock != 0
        k += 1

    plant_state = (theta, next_div, held_v, dac_node, ctrl_i, f_last, window_last)
    logic_state = (plant_cycle, pending, acc, sd, cells, error, error_ref, decisions, rail_run, out_run,
                   lock_run, silent_run, timer, logic_cycle, dec_last, previous_count, early, in_window,
                   error_next)
    return k, drawn, status, plant_state, logic_state, low, high, held


# ------------------------------------------------------------------------------------------------
# driver
# ------------------------------------------------------------------------------------------------
def ready(plant, logic):
    """True when the next edge can go to the kernel: the lock gear in WATCH or LOCKED and a started
    plant at the sequencer's rate, its divider already loaded with that rate's modulus."""
    return (logic.state in ("WATCH", "LOCKED") and logic.lock_gear and logic.handover_acc is not None
            and logic.pden and plant.started and plant.sel == logic.sel
            and plant.modulus == RATES[min(plant.sel, 4)])


def run(plant, logic, ratios, first, low, high, held, shifts=None, output=None):
    """Edges from ratios[first] on, each setting the ring's drift multiplier, while the kernel can
    take them. Edge k comes shifts[k] late (none by default), and output[k], where given, takes the
    ring's phase against the unshifted edge.

    Returns the index of the first edge not taken, the accumulator's lowest and highest value and
    whether LOCK held, as the Python path gives them, and leaves plant and sequencer in the state
    that the Python path would leave. The normal draws come from the plant's generator in the same
    order, so a run handed back to the Python path goes on unchanged.
    """
    p = plant.params
    gain = plant.noise_gain
    modulus = RATES[min(plant.sel, 4)]
    key = (plant.sel, modulus)
    if key not in plant.gains:
        plant.gains[key] = plant.window_gain(modulus)
    gm = plant.gm_list

    tables = (plant.s_phase, plant.s_step, plant.dac_i, plant.curve_v, plant.curve_i, plant.gm_oldest_first,
              plant.ring_i, np.ascontiguousarray(plant.ring_f_rows[logic.B]), plant.flicker_a, plant.flicker_b)
    constants = tuple(float(value) for value in (
        plant.t_ref, p.refrx_jitter_s, gain["refrx"], p.window_delay_s, plant.decay, plant.gains[key],
        p.kick_c * p.kick_rad_per_c / (2 * math.pi), plant.strobe_decay, p.cmp_offset_v, plant.dac_sigma_a,
        gain["dac"], plant.f_offset_hz, plant.f_scale, p.ring_noise_carrier_hz, plant.white_sigma_hz,
        gain["ring"], plant.det_sigma_a, gm[logic.trim], gm[TRIM_CURVE], gain["det"], p.leak_tau_s,
        p.gm_offset_v, 0.0 if logic.rcbyp else plant.rc_tau, plant.ctrl_tau, plant.ctrl_lag_fraction,
        modulus, p.div_delay_s, logic.mid_s, logic.late_s))
    flags = (int(plant.noise), plant.ctrl_lag, logic.ki_lock(), int(logic.state == "WATCH"), int(logic.lock))

    # state in arrays the kernel updates in place
    flicker = np.array(plant.flicker, dtype=float)
    pending_t = np.zeros(2 * MAX_EDGES)
    pending_m = np.zeros(2 * MAX_EDGES, dtype=np.int64)
    for j, (t, m) in enumerate(plant.pending):
        pending_t[j], pending_m[j] = t, m
    div_edges = np.zeros(2 * MAX_EDGES)
    previous = np.zeros(2 * MAX_EDGES)
    previous[:len(logic.previous_edges)] = logic.previous_edges
    counts = np.array(logic.counts, dtype=np.int64)
    samples = np.array(logic.samples, dtype=np.int64).reshape(SAMPLE_DELAY, 3)
    plant_state = tuple(float(value) for value in (plant.theta, plant.next_div, plant.held, plant.dac_node,
                                                   plant.ctrl_i, plant.f_last, plant.window_last))
    logic_state = tuple(int(value) for value in (
        plant.cycle, len(plant.pending), logic.acc, logic.sd, logic.cells, logic.error, logic.error_ref,
        logic.decisions, logic.rail_run, logic.out_run, logic.lock_run, logic.silent_run, logic.timer,
        logic.cycle, logic.dec_last, len(logic.previous_edges), logic.early, logic.in_window,
        logic.error_next))
    draws = 4 + len(flicker)
    leftover = np.asarray(plant.normals[plant.drawn:] if plant.noise else [], dtype=float)

    ratios = np.ascontiguousarray(ratios, dtype=float)
    shifts = np.zeros(len(ratios)) if shifts is None else np.ascontiguousarray(shifts, dtype=float)
    if output is None:
        output = np.zeros(0)
    if shifts.shape != ratios.shape or output.shape not in ((0,), ratios.shape) or output.dtype != np.float64:
        raise ValueError("lock gear: shifts and output must match ratios, one float an edge")
    k = first
    status = DONE
    low, high, held = int(low), int(high), bool(held)
    while status == DONE and k < len(ratios):
        stop = min(len(ratios), k + CHUNK)
        if plant.noise:
            fresh = max(0, (stop - k) * draws - len(leftover))
            normals = np.concatenate((leftover, plant.rng.standard_normal(fresh)))
        else:
            normals = leftover
        start = k
        k, drawn, status, plant_state, logic_state, low, high, held = _cycles(
            ratios[:stop], shifts, output, k, normals, 0, tables, constants, flags, plant_state, logic_state,
            flicker, plant.gm_history, plant.gm_head, plant.ctrl_history, plant.ctrl_head, pending_t, pending_m,
            plant.edges, div_edges, previous, counts, samples, low, high, held)
        leftover = normals[drawn:]
        if status == TOO_MANY:
            raise RuntimeError("plant: more DIV edges in a cycle than the divider can give")
        if k == start:
            break

    # back into the objects
    if k > first:
        plant.drift = float(ratios[k - 1])
    (plant.theta, plant.next_div, plant.held, plant.dac_node, plant.ctrl_i, plant.f_last,
     plant.window_last) = plant_state
    plant.cycle, pending = logic_state[0], logic_state[1]
    plant.pending = list(zip(pending_t[:pending].tolist(), pending_m[:pending].tolist()))
    plant.flicker = flicker.tolist()
    if plant.noise:
        plant.normals = leftover.tolist()
        plant.drawn = 0
    (logic.acc, logic.sd, logic.cells, logic.error, logic.error_ref, logic.decisions, logic.rail_run,
     logic.out_run, logic.lock_run, logic.silent_run, logic.timer, logic.cycle, logic.dec_last, previous_count,
     early, in_window, logic.error_next) = logic_state[2:]
    logic.previous_edges = previous[:previous_count].tolist()
    logic.early = bool(early)
    logic.in_window = bool(in_window)
    logic.counts = counts.tolist()
    logic.samples = [tuple(row) for row in samples.tolist()]
    return k, low, high, held
