# UNMET

Figures not yet met. CI prints this list; no release is cut while it holds a row.
Each row's first cell is the id that the checking test looks up.

| id | figure | limit | measured | why |
|----|--------|-------|----------|-----|
