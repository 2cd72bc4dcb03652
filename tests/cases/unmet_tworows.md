# Figures not yet met

A list with two rows: the first is tests/cases/unmet_onerow.md's, the second
one a refusal of that list does not name (tests/checks/release.tcl).

| cell | figure | goal | measured | why |
|---|---|---|---|---|
| cedar_pdff_1 | area | <= 1.00 x dfxtp_1's | 1.06 x (21.27 against 20.02 um2) | a case |
| cedar_pdffn_1 | area | <= 1.00 x dfrtn_1's | 0.81 x (20.02 against 24.77 um2) | a case |

2 rows.
