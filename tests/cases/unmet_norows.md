# Figures not yet met

A list without rows: the release packs (tests/checks/release.tcl).

| cell | figure | goal | measured | why |
|---|---|---|---|---|

0 rows.
