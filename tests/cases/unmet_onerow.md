# Figures not yet met

A list with one row (tests/checks/release.tcl).

| cell | figure | goal | measured | why |
|---|---|---|---|---|
| cedar_pdff_1 | area | <= 1.00 x dfxtp_1's | 1.06 x (21.27 against 20.02 um2) | a case |

1 rows.
