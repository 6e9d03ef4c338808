# Slips planted in the trim logic

Each file of tests/cases/slips/ is one plausible slip in rtl/korvane_trim.sv (a deliberate test
bug, never part of the product; its first lines say what it changes and what it does wrong).
`make slips` (scripts/slips.py, outside CI) applies each to a copy of the repository, runs the
logic's command bench there (benches/logic.py: the reset test, the unit bench, the bench around
the model with its bad-input cases) and writes the table below: which signed-off row each slip
fails (logic_reset, logic_bench with its two parts, logic_bad_input), with the figures. The
first row, (none), is the unpatched logic, which must fail nothing. A slip that no row catches
stays in the table as a miss, with its reason.

<!-- BEGIN GENERATED: scripts/slips.py -->
<!-- END GENERATED: scripts/slips.py -->
