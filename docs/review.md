# Sawnec: the project's review table

One row for each finding of the design review of the plan (R1 to R12), and for each case of the second review
of the plan, with the test or run that shows it fixed, its figure and its state. Figures are schematic
simulations; the run that made each is named (CI: the `signoff run signoff/sawnec.toml` of `make check`).

REVIEW_TABLE
