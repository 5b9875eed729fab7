# Crossings and a row with a case of its own

## What failed
The first `make crossings` with the wake bench stopped at its report: "row off_current_fast_hot was judged at another corner than ss_cold_typ_rc". Every bench had run.

## Cause
Row off_current_fast_hot carries `at = {temp = 85}`. `signoff sim` runs such a row's case at whatever corner it is given, so the wake bench also ran at ss_cold_typ_rc with 85 C and printed that row and its figure at "ss_cold_typ_rc temp=85". The reader checked the corner of every row line and of every figure in values.csv, including rows that the crossings do not list.

## Fix
The reader checks and keeps only the rows that the crossing expects (those that hold at every corner). A row line of any other row must still be readable, and an expected row judged at another case still fails, with tests for both. The crossings were run again on commit caec158 and every row held.
