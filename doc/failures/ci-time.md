# CI takes 35 minutes with the extracted core in every bench

The clean-clone CI run of 2026-12-22 passed in 34 min 53 s, over the specification's aim of
30 minutes. `signoff run signoff/eucos.toml` took 2085 s (spec 1590 s, then faults 494 s) with
seven jobs on eight cores, beside 513 s for the drawn core's configuration on one job. A second
clean-clone run on the same day (commit 01b8002, same figures) passed in 33 min 56 s: 2026 s
(spec 1563 s, faults 462 s) beside 469 s.

The spec phase runs the benches in the order of the rows in the limits, so the 90 offset samples
(about 40 s each with the extracted core) fill the cores for the first 416 s, and the three
function runs start only after them and take about 1000 s each. The faults then rerun the
conversion bench and the model bench at every corner on the patched copy, about 8 minutes.

What was tried:

- the two configurations side by side with the cores split, and then one job a core with all
  cores shared, which keeps every core busy while the drawn core's short run ends;
- the function bench at a 20 ps step instead of 16 ps (18.44 dB at tt against 18.43 dB), with
  KLU;
- the benches listed with the function bench first in the configuration, which changed nothing,
  because the order comes from the limits;
- the function bench at 25 ps and 30 ps at tt with the extracted core. Neither had finished after
  17 minutes of one core, longer than the 20 ps run, so the step is set by the error control
  around the LO edges and not by the maximum step, and a coarser maximum step saves nothing.

The time stays open in `signoff/pending` with its best figure.
