# Guard-ring check of the FIA comparator

Run on 2026-12-25 with the Python packages of pyproject.toml in a fresh
venv. The check, the fault and the tests below were run on commit c38ed2b,
the first with the own-ring clause, and gave the same lines as on 0a33be2.
The CI run at the end is of 0a33be2.

## The built comparator

`make` and then `make check-guard`, output as printed:

    python3 -m odela.layout.guard_check build/fia/fia_comparator.gds --rules design/fia_comparator.guard.toml
    PASS fia_nmos: closed p+ tap ring on VSS around 8 gates of INP, INN, widest contact pitch 0.440 um (limit 0.500 um)
    PASS fia_pmos: closed n+ tap ring on VDD around 8 gates of INP, INN, widest contact pitch 0.440 um (limit 0.500 um)
    guard check: PASS, 2 rings

The 8 gates of each group are the 4 input devices of the FIA pair
(MN1A, MN1B, MN2A, MN2B and their PMOS partners), with nf = 2 each.
runs/guard_pitch_steps.txt lists the steps along each side, measured by
the check's own side_steps. Most neighbouring contacts are 0.34 um apart,
with shorter steps at the ends of the sides. The widest step of 0.440 um
is between two contacts just past each end of the bottom side of the NMOS
ring and of the top side of the PMOS ring.

## The planted fault

tests/faults/guard_ring_deleted.patch applied to a copy, the layout
rebuilt there, and `python3 -m odela.layout.guard_check` run on it outside
make and signoff:

    PASS fia_nmos: closed p+ tap ring on VSS around 8 gates of INP, INN, widest contact pitch 0.440 um (limit 0.500 um)
    FAIL fia_pmos: no closed n+ tap ring around the group (missing)
    guard check: FAIL, 1 of 2 rings (fia_pmos)

The check exited with 1; make, which runs it in the [[fault]] entry, exits
with 2 on a failed recipe.

`signoff run signoff/comparator.toml --only faults -v`, as printed:

    PASS  faults       3 of 3 items passed, 10 s
            pass guard_ring_deleted: the command exited with 2 and printed 'FAIL fia_pmos: no closed n+ tap ring around the group'
            pass open_tail_strap: caught by lvs:fia_comparator: ...
            pass cut_metal_spacing: caught by drc:fia_comparator/m2.2: ...
    SIGNOFF PARTIAL comparator (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, spec, rebuilt, goals

## The tests

`pytest -q`: 155 passed in 29.4 s, of which tests/test_guard_check.py
holds the cases of the check on the small layouts that
tests/cases/guard_layouts.py draws.

## CI

`bash .ci/run` on a clean clone of commit 0a33be2, before the own-ring
clause, under
`env -i` with PATH and PDK_ROOT only, `CI=true`, `taskset -c 0,1`
(2 cores): every step exited 0 and the run ended with `CI passed` after
1477 s (24 min 37 s). Steps as printed: venv 31 s, build 3 s, guard rings
0 s, tests 40 s, signoff 1399 s. signoff ended `SIGNOFF OPEN`: lock N/A
(the clone had no ../shared/lock beside it), rebuilt, lef, lvs, pex, drc
and faults (3 of 3) passed, and spec left 13 rows open, all of them on
signoff/pending.
