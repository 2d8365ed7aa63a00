# Hyad design notes: the model

Entries of `docs/design-notes.md`, numbered from 40, for the model (`model/`) and its command
bench `model` (`benches/model/`). Runs: `signoff sim signoff/hyad.toml model --corner C --out
build/w-model/C`, 2026-12-25, on the extracted core (the DAC, conveyor and mid-rail schematic),
unless another run is named.

## Failures, causes and fixes

40. **One corner took 3 min 44 s, nearly all of it in core_ac.** Every operating point of the
    held core failed Newton and gmin stepping and ended in source stepping (39 times, about 4.5 s
    each). Cause: the noise senses were CCVS at 1e9 V/A, as in the noise bench, but here they
    sense the DC currents of the held nodes too (30 nA at A, and sums of them), so their outputs
    sat at tens of volts and Newton's first steps were far off. Fix: senses at 1 V/A (the noise
    is read in A/sqrt(Hz) directly), and one reset a code with the AC excitations moved by
    `alter ... acmag` instead of `alterparam` and a reset each: 1 min 18 s to 1 min 28 s a corner,
    the whole filter included.
41. **The core's gm read a hundred times low in AC (0.015 uS against 1.9 uS in the DC sweep).**
    Cause: a noise sense node was named `nb`, which is also the node of gmF's DAC's NB port (the
    master bias gate) in the block deck; the CCVS held NB at 1 V/A times i(vb), about 0 V, so
    both DACs were off in core_ac but not in core_dc. Fix: every sense node starts with z
    (zna, znb, ...). The deck also gives the DACs' nodes starting guesses from core_dc's sweep
    (`.nodeset`); they were added while this cause was not yet found and are kept as guesses.
42. **Model f0 9.0% and Q 9.5% low at code 0, tt** (0.6% and 0.1% at codes 8 and 15). Cause:
    gmS's compression counted twice. core_ac held B at the filter's DC point (B 29 mV below VMID
    at code 0, where gmS carries the 30 nA ambient), so its AC gmS was already compressed, and the
    model scaled it again by gm(Iout)/gm(0) = 0.83 from the DC sweep. Fix: the AC admittances are
    taken at zero input (A = B = VMID), and gm(Iout) enters once, from the DC sweeps at the DC
    point that the model solves. Then f0 within 0.11% and Q within 0.21% at tt.
43. **hyad_mid's admittance and noise were not on one frequency grid.** ngspice's `ac dec` and
    `noise dec` over the same range step differently (125.8995 Hz against 125.8925 Hz at the
    second point), so the check that the two grids agree failed. Fix: the impedance is
    interpolated (log f) onto the noise points; so for hyad_pdr.
44. **The noise split by 'pairs' and 'tails' was mislabelled.** A diode load's noise reaches its
    own side's legs only (the plus legs copy the in+ side, the minus leg the in- side), so half of
    it is differential and half common to every leg, like the tails' difference. The split
    (differential, common, each leg's own) is what the legs' sums and differences measure, and
    it matches the filter's .noise within 0.9% at tt, ss and ff; the names now say differential
    and common, not pairs and tails.
45. **The first sweep run (ss_hot) failed after 12 minutes on a warning.** The bench failed any
    log line with 'singular matrix'; the filter deck's operating point at mid code met one at an
    off DAC switch's floating node (xdut.xdf.c34c), then gmin stepping converged and every
    analysis wrote its data. Fix: the warning is not a failure; a non-zero exit, an error,
    'aborted', 'timestep too small' or 'no convergence' is, and a failed analysis leaves no data,
    which its reader refuses. The sweep also took 12 min 15 s for one corner (64 settings); its
    settings now use a coarser DC sweep (4 mV over ±0.12 V) and 5 AC points a decade, and reuse
    the three bench codes.
46. **The model reads f0 1.3 to 1.7% high at hot corners with fast NMOS** (`make model-sweep`,
    2026-12-25: ff_capwcs_hot 1.71%, ff_lowv_hot 1.42%, fs_hot 1.33%; ff at 70 C 1.53%; 0.4% or
    less at the other nine corners), worst at code 0. Within the 2% aim and the 5% row; cause not
    found yet. Found on the way: VMID's admittance into A (both minus legs) was scaled by the mean
    of the two stages' compressions instead of each stage's own; fixed after the sweep (the sweep's
    figures are from the code before it, commit 3bf303b).
