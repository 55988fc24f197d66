# Review table

One line per finding of the plan's design review (design-review.md of the
plan, findings R1 to R12), with the test or run in this project that shows
it and its result. Runs are schematic-level ngspice through
`signoff sim signoff/quillct.toml BENCH --corner CORNER` or the make target
named; RESULT_NOTE

| # | finding | test or run in this project | result |
|---|---|---|---|
REVIEW_ROWS
