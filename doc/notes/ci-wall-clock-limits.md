# Wall-clock limits on a loaded machine

## What failed

The clean-clone signoff run of 2026-12-21 (commit e6f2c1f, schematic) lost two benches to limits
set in minutes of wall time, not to their circuits:

| bench, corner | limit | what happened |
|---|---|---|
| loop, tt | 45 minutes for one ngspice run, inside benches/loop.py | the settling run was killed at 45 minutes; its preset, transistor and spur runs had finished (start_dac 0.0002 cell, count_err 0.0038, spur -60.63 dBc, power 52.94 mW) |
| ring, ss_hot | 60 minutes for the bench (minutes in signoff/tarcs.toml) | the bench was stopped before it printed a figure |

## Cause

signoff runs eight bench corners at once and counts each as one core, while the ring bench runs
three ngspice workers, the loop bench three runs side by side and the agree bench two. The load
average stayed between 13 and 20 on the eight cores for most of the run, so each ngspice process
ran at about half speed. The settling run at tt needs about 31 CPU-minutes, and the ring bench at
ss_hot about 60 to 76, which both passed their wall-clock limits at that speed.

## Fix

- benches/loop.py no longer stops an ngspice run by the clock. Each deck's length is its stop time
  at a step ceiling, so it ends by count; a hang is caught by signoff's time-out for the bench.
- signoff's time-outs (minutes in signoff/tarcs.toml) are guards only: ring, loop and agree at 180
  minutes, the model bench at 90.

The fix was not rerun through a whole clean-clone run: it landed after that run, and a whole run
takes over two hours on this machine with every corner and the agree bench. Each bench was rerun
alone after the change, with one other bench sharing the machine: the loop bench at tt ran through
in 45.8 minutes of wall time (97.4 CPU-minutes), and the ring bench at ss_hot with two workers in
42.3 (73.1 CPU-minutes, figures equal to the earlier runs) (2026-12-21, schematic).
