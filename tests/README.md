# The checks

Made by `make tests/README.md` (`tclsh tests/run.tcl --list`) from tests/run.tcl and
tests/checks/; `make test` checks that it is current. A **check** must pass. A
**planted** case runs the same predicate on a damaged copy: it counts as caught only
when the predicate fails with a reason that matches the term (a regular expression)
naming the rule, net, property, arc, pin or message the fault was planted for; a
crash, a missing report, a report this run did not build (`make -n checked` would
remake it) or another reason fails the run. Every file a check reads must have
been built by this run.

| kind | name | predicate | reads | must trip |
|---|---|---|---|---|
| check | cedar_pdff_1 drc magic between taps | `drc_clean` | `build/cedar_pdff_1/drc.rpt` |  |
| check | cedar_pdff_1 drc magic abutment array | `drc_clean` | `build/cedar_pdff_1/drc.rpt` |  |
| check | cedar_pdff_1 drc klayout between taps | `klayout_clean` | `build/cedar_pdff_1/klayout.rpt` |  |
| check | cedar_pdff_1 drc klayout abutment array | `klayout_clean` | `build/cedar_pdff_1/klayout.rpt` |  |
| fault | cedar_pdff_1 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdff_1/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdff_1 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdff_1/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdff_1 lvs | `lvs_match` | `build/cedar_pdff_1/lvs.rpt` |  |
| fault | cedar_pdff_1 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdff_1/lvs.rpt` | `pins differ: .*\mCLK\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdff_1 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdff_1/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_1 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdff_1/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_1 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdff_1/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_1 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdff_1/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_1 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdff_1/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdff_1 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdff_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdff_1 setup negative at tt | `setup_negative` | `build/cedar_pdff_1/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdff_1 setup negative at tt, applied to dfxtp_1 | `setup_negative` | `build/kit/dfxtp_1/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdff_1 verilog compiles | `compiles` | `cells/cedar_pdff_1/cedar_pdff_1.v` |  |
| fault | cedar_pdff_1 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdff_1.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdff_1/cedar_pdff_1.v up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1.v` |  |
| check | cells/cedar_pdff_1/cedar_pdff_1.md up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1.md` |  |
| fault | cells/cedar_pdff_1/cedar_pdff_1.lef up to date, a coordinate changed | `current` | `cells/cedar_pdff_1/cedar_pdff_1.lef`<br>`build/damage/views/cedar_pdff_1.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | cedar_pdff_2 drc magic between taps | `drc_clean` | `build/cedar_pdff_2/drc.rpt` |  |
| check | cedar_pdff_2 drc magic abutment array | `drc_clean` | `build/cedar_pdff_2/drc.rpt` |  |
| check | cedar_pdff_2 drc klayout between taps | `klayout_clean` | `build/cedar_pdff_2/klayout.rpt` |  |
| check | cedar_pdff_2 drc klayout abutment array | `klayout_clean` | `build/cedar_pdff_2/klayout.rpt` |  |
| fault | cedar_pdff_2 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdff_2/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdff_2 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdff_2/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdff_2 lvs | `lvs_match` | `build/cedar_pdff_2/lvs.rpt` |  |
| fault | cedar_pdff_2 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdff_2/lvs.rpt` | `pins differ: .*\mCLK\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdff_2 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdff_2/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_2 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdff_2/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_2 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdff_2/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_2 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdff_2/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_2 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdff_2/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdff_2 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdff_2/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdff_2 setup negative at tt | `setup_negative` | `build/cedar_pdff_2/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdff_2 setup negative at tt, applied to dfxtp_2 | `setup_negative` | `build/kit/dfxtp_2/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdff_2 verilog compiles | `compiles` | `cells/cedar_pdff_2/cedar_pdff_2.v` |  |
| fault | cedar_pdff_2 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdff_2.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdff_2/cedar_pdff_2.v up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2.v` |  |
| check | cells/cedar_pdff_2/cedar_pdff_2.md up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2.md` |  |
| fault | cells/cedar_pdff_2/cedar_pdff_2.lef up to date, a coordinate changed | `current` | `cells/cedar_pdff_2/cedar_pdff_2.lef`<br>`build/damage/views/cedar_pdff_2.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | cedar_pdff_4 drc magic between taps | `drc_clean` | `build/cedar_pdff_4/drc.rpt` |  |
| check | cedar_pdff_4 drc magic abutment array | `drc_clean` | `build/cedar_pdff_4/drc.rpt` |  |
| check | cedar_pdff_4 drc klayout between taps | `klayout_clean` | `build/cedar_pdff_4/klayout.rpt` |  |
| check | cedar_pdff_4 drc klayout abutment array | `klayout_clean` | `build/cedar_pdff_4/klayout.rpt` |  |
| fault | cedar_pdff_4 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdff_4/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdff_4 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdff_4/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdff_4 lvs | `lvs_match` | `build/cedar_pdff_4/lvs.rpt` |  |
| fault | cedar_pdff_4 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdff_4/lvs.rpt` | `pins differ: .*\mCLK\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdff_4 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdff_4/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_4 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdff_4/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_4 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdff_4/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdff_4 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdff_4/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdff_4 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdff_4/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdff_4 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdff_4/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdff_4 setup negative at tt | `setup_negative` | `build/cedar_pdff_4/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdff_4 setup negative at tt, applied to dfxtp_4 | `setup_negative` | `build/kit/dfxtp_4/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdff_4 verilog compiles | `compiles` | `cells/cedar_pdff_4/cedar_pdff_4.v` |  |
| fault | cedar_pdff_4 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdff_4.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdff_4/cedar_pdff_4.v up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4.v` |  |
| check | cells/cedar_pdff_4/cedar_pdff_4.md up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4.md` |  |
| fault | cells/cedar_pdff_4/cedar_pdff_4.lef up to date, a coordinate changed | `current` | `cells/cedar_pdff_4/cedar_pdff_4.lef`<br>`build/damage/views/cedar_pdff_4.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | cedar_pdffr_1 drc magic between taps | `drc_clean` | `build/cedar_pdffr_1/drc.rpt` |  |
| check | cedar_pdffr_1 drc magic abutment array | `drc_clean` | `build/cedar_pdffr_1/drc.rpt` |  |
| check | cedar_pdffr_1 drc klayout between taps | `klayout_clean` | `build/cedar_pdffr_1/klayout.rpt` |  |
| check | cedar_pdffr_1 drc klayout abutment array | `klayout_clean` | `build/cedar_pdffr_1/klayout.rpt` |  |
| fault | cedar_pdffr_1 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdffr_1/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdffr_1 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdffr_1/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdffr_1 lvs | `lvs_match` | `build/cedar_pdffr_1/lvs.rpt` |  |
| fault | cedar_pdffr_1 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdffr_1/lvs.rpt` | `pins differ: .*\mCLK\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdffr_1 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdffr_1/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdffr_1 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdffr_1/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdffr_1 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdffr_1/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdffr_1 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdffr_1/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdffr_1 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdffr_1/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdffr_1 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdffr_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdffr_1 setup negative at tt | `setup_negative` | `build/cedar_pdffr_1/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdffr_1 setup negative at tt, applied to dfrtp_1 | `setup_negative` | `build/kit/dfrtp_1/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdffr_1 verilog compiles | `compiles` | `cells/cedar_pdffr_1/cedar_pdffr_1.v` |  |
| fault | cedar_pdffr_1 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdffr_1.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdffr_1/cedar_pdffr_1.v up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1.v` |  |
| check | cells/cedar_pdffr_1/cedar_pdffr_1.md up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1.md` |  |
| fault | cells/cedar_pdffr_1/cedar_pdffr_1.lef up to date, a coordinate changed | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1.lef`<br>`build/damage/views/cedar_pdffr_1.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | cedar_pdffs_1 drc magic between taps | `drc_clean` | `build/cedar_pdffs_1/drc.rpt` |  |
| check | cedar_pdffs_1 drc magic abutment array | `drc_clean` | `build/cedar_pdffs_1/drc.rpt` |  |
| check | cedar_pdffs_1 drc klayout between taps | `klayout_clean` | `build/cedar_pdffs_1/klayout.rpt` |  |
| check | cedar_pdffs_1 drc klayout abutment array | `klayout_clean` | `build/cedar_pdffs_1/klayout.rpt` |  |
| fault | cedar_pdffs_1 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdffs_1/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdffs_1 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdffs_1/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdffs_1 lvs | `lvs_match` | `build/cedar_pdffs_1/lvs.rpt` |  |
| fault | cedar_pdffs_1 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdffs_1/lvs.rpt` | `pins differ: .*\mCLK\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdffs_1 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdffs_1/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdffs_1 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdffs_1/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdffs_1 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdffs_1/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdffs_1 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdffs_1/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdffs_1 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdffs_1/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdffs_1 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdffs_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdffs_1 setup negative at tt | `setup_negative` | `build/cedar_pdffs_1/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdffs_1 setup negative at tt, applied to dfstp_1 | `setup_negative` | `build/kit/dfstp_1/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdffs_1 verilog compiles | `compiles` | `cells/cedar_pdffs_1/cedar_pdffs_1.v` |  |
| fault | cedar_pdffs_1 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdffs_1.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdffs_1/cedar_pdffs_1.v up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1.v` |  |
| check | cells/cedar_pdffs_1/cedar_pdffs_1.md up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1.md` |  |
| fault | cells/cedar_pdffs_1/cedar_pdffs_1.lef up to date, a coordinate changed | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1.lef`<br>`build/damage/views/cedar_pdffs_1.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | cedar_pdffn_1 drc magic between taps | `drc_clean` | `build/cedar_pdffn_1/drc.rpt` |  |
| check | cedar_pdffn_1 drc magic abutment array | `drc_clean` | `build/cedar_pdffn_1/drc.rpt` |  |
| check | cedar_pdffn_1 drc klayout between taps | `klayout_clean` | `build/cedar_pdffn_1/klayout.rpt` |  |
| check | cedar_pdffn_1 drc klayout abutment array | `klayout_clean` | `build/cedar_pdffn_1/klayout.rpt` |  |
| fault | cedar_pdffn_1 drc magic li spacing cut | `drc_clean` | `build/damage/li_spacing/cedar_pdffn_1/drc.rpt` | `Local interconnect spacing < \d+ \(li\.3\)` |
| fault | cedar_pdffn_1 drc klayout li spacing cut | `klayout_clean` | `build/damage/li_spacing/cedar_pdffn_1/klayout.rpt` | `^[0-9]+ KLayout DRC errors .*: li\.3 in ` |
| check | cedar_pdffn_1 lvs | `lvs_match` | `build/cedar_pdffn_1/lvs.rpt` |  |
| fault | cedar_pdffn_1 lvs with D and CLK swapped in the CDL | `lvs_match` | `build/damage/swap/cedar_pdffn_1/lvs.rpt` | `pins differ: .*\mCLK_N\M.*\mD\M.* / .*\(no matching pin\) \(no matching pin\)` |
| check | cedar_pdffn_1 capture random data after extraction tt_025C_1v80 | `capture_match` | `build/cedar_pdffn_1/capture_tt_025C_1v80.rpt` |  |
| check | cedar_pdffn_1 capture random data after extraction ss_100C_1v60 | `capture_match` | `build/cedar_pdffn_1/capture_ss_100C_1v60.rpt` |  |
| check | cedar_pdffn_1 capture at its max_capacitance tt_025C_1v80 | `capture_match` | `build/cedar_pdffn_1/maxcap_tt_025C_1v80.rpt` |  |
| check | cedar_pdffn_1 capture at its max_capacitance ss_100C_1v60 | `capture_match` | `build/cedar_pdffn_1/maxcap_ss_100C_1v60.rpt` |  |
| check | cedar_pdffn_1 capture at its max_capacitance ff_n40C_1v95 | `capture_match` | `build/cedar_pdffn_1/maxcap_ff_n40C_1v95.rpt` |  |
| fault | cedar_pdffn_1 capture with D and CLK swapped | `capture_match` | `build/damage/swap/cedar_pdffn_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | cedar_pdffn_1 setup negative at tt | `setup_negative` | `build/cedar_pdffn_1/meas_tt_025C_1v80.tcl` |  |
| fault | cedar_pdffn_1 setup negative at tt, applied to dfrtn_1 | `setup_negative` | `build/kit/dfrtn_1/meas_tt_025C_1v80.tcl` | `setup with D (ris\|fall)ing [0-9.]+ ps \(not negative\)` |
| check | cedar_pdffn_1 verilog compiles | `compiles` | `cells/cedar_pdffn_1/cedar_pdffn_1.v` |  |
| fault | cedar_pdffn_1 verilog compiles, endmodule cut | `compiles` | `build/damage/views/cedar_pdffn_1.v` | `\.v:\d+: syntax error` |
| check | cells/cedar_pdffn_1/cedar_pdffn_1.v up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1.v` |  |
| check | cells/cedar_pdffn_1/cedar_pdffn_1.md up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1.md` |  |
| fault | cells/cedar_pdffn_1/cedar_pdffn_1.lef up to date, a coordinate changed | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1.lef`<br>`build/damage/views/cedar_pdffn_1.lef` | `at line \d+: 'RECT (\S+) [^']*' committed, 'RECT 1\1 ` |
| check | block: >=200 flops, every cedar cell >=8 times | `block_cells` | `build/block/signoff/cedar_block.pwr.v` |  |
| fault | block: every cedar cell >=8 times, cedar_pdff_1 made dfxtp_1 | `block_cells` | `build/block/damage/recount/nocell/cedar_block.pwr.v` | `^cedar_pdff_1 placed 0 times \(at least 8\)$` |
| fault | block: every cedar cell >=8 times, cedar_pdff_1 kept 7 times | `block_cells` | `build/block/damage/recount/cell_under/cedar_block.pwr.v` | `^cedar_pdff_1 placed 7 times \(at least 8\)$` |
| check | block: every cedar cell >=8 times, cedar_pdff_1 kept 8 times | `block_cells` | `build/block/damage/recount/cell_at/cedar_block.pwr.v` |  |
| fault | block: >=200 flops, 199 left | `block_cells` | `build/block/damage/recount/flops_under/cedar_block.pwr.v` | `^199 flops \(at least 200\)$` |
| check | block: >=200 flops, 200 left | `block_cells` | `build/block/damage/recount/flops_at/cedar_block.pwr.v` |  |
| check | block: routing DRC | `route_drc_clean` | `build/block/signoff/route_drc.rpt` |  |
| fault | block: routing DRC, cedar_pdff_1 moved onto a kit cell | `route_drc_clean` | `build/block/damage/overlap/route_drc.rpt` | `routing DRC violations \(check_drc\): (.*; )?Short: \d+ on ([^;]*, )?cedar_pdff_1 \(\d+\)` |
| check | block: drc magic merged GDS | `drc_clean` | `build/block/signoff/drc.rpt` |  |
| fault | block: drc magic, cedar_pdff_1 moved onto a kit cell | `drc_clean` | `build/block/damage/overlap/drc.rpt` | `Magic DRC errors in cedar_block: (.*; )?[^;]*\(li\.3\): \d+ on ([^;]*, )?cedar_pdff_1 \(\d+\)` |
| check | block: drc klayout merged GDS | `klayout_clean` | `build/block/signoff/klayout.rpt` |  |
| fault | block: drc klayout, cedar_pdff_1 moved onto a kit cell | `klayout_clean` | `build/block/damage/overlap/klayout.rpt` | `KLayout DRC errors in cedar_block: (.*; )?li\.3: \d+ on ([^;]*, )?cedar_pdff_1 \(\d+\)` |
| check | block: lvs against the routed netlist | `lvs_match` | `build/block/signoff/lvs.rpt` |  |
| fault | block: lvs, two data wires crossed in the netlist | `lvs_match` | `build/block/damage/netswap/lvs.rpt` | `^lvs: cedar_block MISMATCH: cedar_block: \d+ badnets: (?=.*reference \{[^}]*\mcrossed_a\M)(?=.*reference \{[^}]*\mcrossed_b\M)` |
| check | block: sta setup, hold, recovery and removal at tt_025C_1v80 | `sta_signed` | `build/block/signoff/sta_tt_025C_1v80.rpt` |  |
| check | block: sta setup, hold, recovery and removal at ss_100C_1v60 | `sta_signed` | `build/block/signoff/sta_ss_100C_1v60.rpt` |  |
| fault | block: sta, cedar Liberty without its constraint arcs | `sta_signed` | `build/block/damage/unconstrained/sta_tt_025C_1v80.rpt` | `cedar_pdff_1: no setup check at tt_025C_1v80; cedar_pdff_1: no hold check at tt_025C_1v80; cedar_pdff_2: no setup check at tt_025C_1v80; cedar_pdff_2: no hold check at tt_025C_1v80; cedar_pdff_4: no setup check at tt_025C_1v80; cedar_pdff_4: no hold check at tt_025C_1v80; cedar_pdffr_1: no setup check at tt_025C_1v80; cedar_pdffr_1: no hold check at tt_025C_1v80; cedar_pdffr_1: no recovery check at tt_025C_1v80; cedar_pdffr_1: no removal check at tt_025C_1v80; cedar_pdffs_1: no setup check at tt_025C_1v80; cedar_pdffs_1: no hold check at tt_025C_1v80; cedar_pdffs_1: no recovery check at tt_025C_1v80; cedar_pdffs_1: no removal check at tt_025C_1v80; cedar_pdffn_1: no setup check at tt_025C_1v80; cedar_pdffn_1: no hold check at tt_025C_1v80` |
| fault | cedar_pdff_1 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdff_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdff_1 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdff_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdff_1 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdff_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| fault | cedar_pdff_2 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdff_2/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdff_2 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdff_2/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdff_2 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdff_2/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| fault | cedar_pdff_4 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdff_4/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdff_4 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdff_4/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdff_4 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdff_4/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| fault | cedar_pdffr_1 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdffr_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdffr_1 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdffr_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdffr_1 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdffr_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| fault | cedar_pdffs_1 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdffs_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdffs_1 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdffs_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdffs_1 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdffs_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| fault | cedar_pdffn_1 lvs with a node's only contact removed | `lvs_match` | `build/damage/no_contact/cedar_pdffn_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{Z \(no matching net\)\}` |
| fault | cedar_pdffn_1 lvs with an inner node cut | `lvs_match` | `build/damage/node_cut/cedar_pdffn_1/lvs.rpt` | `badnets: layout \{[^}]+\} / reference \{X \(no matching net\)\}` |
| fault | cedar_pdffn_1 capture with an inner node cut | `capture_match` | `build/damage/node_cut/cedar_pdffn_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | README lists every dependency of .ci/deps, with its version | `deps_listed` | `.ci/deps`<br>`README.md` |  |
| fault | README lists every dependency, magic's version changed in .ci/deps | `deps_listed` | `build/damage/deps/deps`<br>`README.md` | `^not in README\.md: tool magic \S+$` |
| check | make lvs with PDK=nokit stops at once, naming it, nothing written | `stops_clearly` | `build/guards/nokit/report` |  |
| fault | make lvs with PDK=nokit, its guard removed from the Makefile | `stops_clearly` | `build/damage/guards/nokit/report` | `^wrote build/` |
| check | make lvs with PDK_ROOT an empty folder stops at once, naming it, nothing written | `stops_clearly` | `build/guards/emptyroot/report` |  |
| fault | make lvs with PDK_ROOT an empty folder, its guard removed from the Makefile | `stops_clearly` | `build/damage/guards/emptyroot/report` | `^wrote build/` |
| check | make lvs with CELL=cedar_nocell stops at once, naming it, nothing written | `stops_clearly` | `build/guards/nocell/report` |  |
| fault | make lvs with CELL=cedar_nocell, its guard removed from the Makefile | `stops_clearly` | `build/damage/guards/nocell/report` | `^the message does not name cedar_pdff_1(,\|$)` |
| check | one step with HOME empty: HOME untouched, nothing written outside build/ | `home_untouched` | `build/checks/home/step/report` |  |
| fault | HOME untouched, ngspice without its own .spiceinit | `home_untouched` | `build/checks/home/bare/report` | `HOME: /\S+/home/\.spiceinit(;\|$)` |
| check | one step with HOME empty: cedar_pdff_1.pex.spice equals the normal run's | `step_same` | `build/checks/home/step/report`<br>`build/checks/home/step/tree/build/cedar_pdff_1/cedar_pdff_1.pex.spice`<br>`build/cedar_pdff_1/cedar_pdff_1.pex.spice` |  |
| check | one step with HOME empty: capture_tt_025C_1v80.rpt equals the normal run's | `step_same` | `build/checks/home/step/report`<br>`build/checks/home/step/tree/build/cedar_pdff_1/capture_tt_025C_1v80.rpt`<br>`build/cedar_pdff_1/capture_tt_025C_1v80.rpt` |  |
| fault | the capture report with HOME empty, against one with a sample changed | `step_same` | `build/checks/home/step/report`<br>`build/checks/home/step/tree/build/cedar_pdff_1/capture_tt_025C_1v80.rpt`<br>`build/damage/home/capture.rpt` | `at 1 line: line \d+: 'ngspice ` |
| check | cedar_pdff_1 is no kit look-alike | `kit_unique` | `build/cedar_pdff_1/kit_xor.rpt` |  |
| check | cedar_pdff_2 is no kit look-alike | `kit_unique` | `build/cedar_pdff_2/kit_xor.rpt` |  |
| check | cedar_pdff_4 is no kit look-alike | `kit_unique` | `build/cedar_pdff_4/kit_xor.rpt` |  |
| check | cedar_pdffr_1 is no kit look-alike | `kit_unique` | `build/cedar_pdffr_1/kit_xor.rpt` |  |
| check | cedar_pdffs_1 is no kit look-alike | `kit_unique` | `build/cedar_pdffs_1/kit_xor.rpt` |  |
| check | cedar_pdffn_1 is no kit look-alike | `kit_unique` | `build/cedar_pdffn_1/kit_xor.rpt` |  |
| fault | kit look-alike check on dfxtp_1 saved as a cedar cell | `kit_unique` | `build/damage/kit_copy/kit_xor.rpt` | `^cedar_copy equals sky130_fd_sc_hd__dfxtp_1$` |
| check | OpenSTA at tt_025C_1v80: every cell's pair meets setup and hold, with the hold delay its Liberty asks for | `sta_clean` | `build/sta/tt_025C_1v80.rpt` |  |
| check | OpenSTA at tt_025C_1v80: cedar_pdffr_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/tt_025C_1v80.rpt` |  |
| check | OpenSTA at tt_025C_1v80: cedar_pdffs_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/tt_025C_1v80.rpt` |  |
| check | cells/cedar_pdff_1/cedar_pdff_1__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1__tt_025C_1v80.lib` |  |
| check | cells/cedar_pdff_2/cedar_pdff_2__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2__tt_025C_1v80.lib` |  |
| check | cells/cedar_pdff_4/cedar_pdff_4__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4__tt_025C_1v80.lib` |  |
| check | cells/cedar_pdffr_1/cedar_pdffr_1__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1__tt_025C_1v80.lib` |  |
| check | cells/cedar_pdffs_1/cedar_pdffs_1__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1__tt_025C_1v80.lib` |  |
| check | cells/cedar_pdffn_1/cedar_pdffn_1__tt_025C_1v80.lib up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1__tt_025C_1v80.lib` |  |
| check | OpenSTA at ss_100C_1v60: every cell's pair meets setup and hold, with the hold delay its Liberty asks for | `sta_clean` | `build/sta/ss_100C_1v60.rpt` |  |
| check | OpenSTA at ss_100C_1v60: cedar_pdffr_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/ss_100C_1v60.rpt` |  |
| check | OpenSTA at ss_100C_1v60: cedar_pdffs_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/ss_100C_1v60.rpt` |  |
| check | cells/cedar_pdff_1/cedar_pdff_1__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1__ss_100C_1v60.lib` |  |
| check | cells/cedar_pdff_2/cedar_pdff_2__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2__ss_100C_1v60.lib` |  |
| check | cells/cedar_pdff_4/cedar_pdff_4__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4__ss_100C_1v60.lib` |  |
| check | cells/cedar_pdffr_1/cedar_pdffr_1__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1__ss_100C_1v60.lib` |  |
| check | cells/cedar_pdffs_1/cedar_pdffs_1__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1__ss_100C_1v60.lib` |  |
| check | cells/cedar_pdffn_1/cedar_pdffn_1__ss_100C_1v60.lib up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1__ss_100C_1v60.lib` |  |
| check | OpenSTA at ff_n40C_1v95: every cell's pair meets setup and hold, with the hold delay its Liberty asks for | `sta_clean` | `build/sta/ff_n40C_1v95.rpt` |  |
| check | OpenSTA at ff_n40C_1v95: cedar_pdffr_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/ff_n40C_1v95.rpt` |  |
| check | OpenSTA at ff_n40C_1v95: cedar_pdffs_1 meets recovery and removal, with the removal delay its Liberty asks for | `sta_async` | `build/sta/ff_n40C_1v95.rpt` |  |
| check | cells/cedar_pdff_1/cedar_pdff_1__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1__ff_n40C_1v95.lib` |  |
| check | cells/cedar_pdff_2/cedar_pdff_2__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2__ff_n40C_1v95.lib` |  |
| check | cells/cedar_pdff_4/cedar_pdff_4__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4__ff_n40C_1v95.lib` |  |
| check | cells/cedar_pdffr_1/cedar_pdffr_1__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1__ff_n40C_1v95.lib` |  |
| check | cells/cedar_pdffs_1/cedar_pdffs_1__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1__ff_n40C_1v95.lib` |  |
| check | cells/cedar_pdffn_1/cedar_pdffn_1__ff_n40C_1v95.lib up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1__ff_n40C_1v95.lib` |  |
| check | tt Liberty: setup negative for every cell and data edge at the characterisation point | `lib_negative_setup` | `build/lib/cedar__tt_025C_1v80.lib` |  |
| check | OpenSTA at tt: setup negative for every cell and data edge | `sta_negative_setup` | `build/sta/tt_025C_1v80.rpt` |  |
| check | cedar_pdff_1 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdff_1/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdff_1 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdff_1_resim.rpt` | `^resim: cedar_pdff_1 tt_025C_1v80 MISMATCH CLK->Q rise, CLK->Q fall \(limit 10%\): CLK->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| check | cedar_pdff_2 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdff_2/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdff_2 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdff_2_resim.rpt` | `^resim: cedar_pdff_2 tt_025C_1v80 MISMATCH CLK->Q rise, CLK->Q fall \(limit 10%\): CLK->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| check | cedar_pdff_4 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdff_4/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdff_4 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdff_4_resim.rpt` | `^resim: cedar_pdff_4 tt_025C_1v80 MISMATCH CLK->Q rise, CLK->Q fall \(limit 10%\): CLK->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| check | cedar_pdffr_1 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdffr_1/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdffr_1 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdffr_1_resim.rpt` | `^resim: cedar_pdffr_1 tt_025C_1v80 MISMATCH CLK->Q rise, CLK->Q fall \(limit 10%\): CLK->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| check | cedar_pdffs_1 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdffs_1/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdffs_1 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdffs_1_resim.rpt` | `^resim: cedar_pdffs_1 tt_025C_1v80 MISMATCH CLK->Q rise, CLK->Q fall \(limit 10%\): CLK->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| check | cedar_pdffn_1 arc re-simulated within 10% of the tt table | `resim_ok` | `build/cedar_pdffn_1/resim_tt_025C_1v80.rpt` |  |
| fault | cedar_pdffn_1 re-simulation, the Liberty's delays halved | `resim_ok` | `build/damage/liberty/halved/cedar_pdffn_1_resim.rpt` | `^resim: cedar_pdffn_1 tt_025C_1v80 MISMATCH CLK_N->Q rise, CLK_N->Q fall \(limit 10%\): CLK_N->Q rise at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\); CLK_N->Q fall at [^;]*\(\+(8\|9\|10\|11)\d\.\d\d%\)$` |
| fault | cedar_pdff_1 re-simulation, the rise table 0.1 point past the limit | `resim_ok` | `build/damage/liberty/rescaled/past/resim.rpt` | `^resim: cedar_pdff_1 tt_025C_1v80 MISMATCH CLK->Q rise \(limit 10%\): CLK->Q rise at [^;]*\([-+]10\.10%\); ` |
| check | cedar_pdff_1 re-simulation, the rise table 0.1 point inside the limit | `resim_ok` | `build/damage/liberty/rescaled/inside/resim.rpt` |  |
| fault | OpenSTA times cedar_pdff_1, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdff_1 setup D rise: no setup check; cedar_pdff_1 setup D fall: no setup check; cedar_pdff_1 hold D rise: no hold check; cedar_pdff_1 hold D fall: no hold check$` |
| fault | OpenSTA times cedar_pdff_2, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdff_2 setup D rise: no setup check; cedar_pdff_2 setup D fall: no setup check; cedar_pdff_2 hold D rise: no hold check; cedar_pdff_2 hold D fall: no hold check$` |
| fault | OpenSTA times cedar_pdff_4, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdff_4 setup D rise: no setup check; cedar_pdff_4 setup D fall: no setup check; cedar_pdff_4 hold D rise: no hold check; cedar_pdff_4 hold D fall: no hold check$` |
| fault | OpenSTA times cedar_pdffr_1, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdffr_1 setup D rise: no setup check; cedar_pdffr_1 setup D fall: no setup check; cedar_pdffr_1 hold D rise: no hold check; cedar_pdffr_1 hold D fall: no hold check$` |
| fault | OpenSTA times cedar_pdffr_1's recovery and removal, constraint arcs removed | `sta_async` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdffr_1 recovery RESET_B rise: no recovery check; cedar_pdffr_1 removal RESET_B rise: no removal check$` |
| fault | OpenSTA times cedar_pdffs_1, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdffs_1 setup D rise: no setup check; cedar_pdffs_1 setup D fall: no setup check; cedar_pdffs_1 hold D rise: no hold check; cedar_pdffs_1 hold D fall: no hold check$` |
| fault | OpenSTA times cedar_pdffs_1's recovery and removal, constraint arcs removed | `sta_async` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdffs_1 recovery SET_B rise: no recovery check; cedar_pdffs_1 removal SET_B rise: no removal check$` |
| fault | OpenSTA times cedar_pdffn_1, constraint arcs removed | `sta_clean` | `build/damage/liberty/unconstrained/sta.rpt` | `^cedar_pdffn_1 setup D rise: no setup check; cedar_pdffn_1 setup D fall: no setup check; cedar_pdffn_1 hold D rise: no hold check; cedar_pdffn_1 hold D fall: no hold check$` |
| check | OpenSTA delay judge: inserted as much as asked | `delay_judged` |  |  |
| fault | OpenSTA delay judge: inserted 1 fs less than asked | `delay_judged` |  | `^c hold delay D rise: 1 x k inserted 0\.199999 ns, less than the 0\.200000 ns asked$` |
| fault | OpenSTA per cell, cedar_pdff_1's setup rise table set for a slack of -1 ps | `sta_clean` | `build/damage/liberty/sta_past/sta.rpt` | `^cedar_pdff_1 setup D rise: slack -0\.00\d+ VIOLATED$` |
| check | OpenSTA per cell, cedar_pdff_1's setup rise table set for a slack of 1 ps | `sta_clean` | `build/damage/liberty/sta_inside/sta.rpt` |  |
| fault | tt Liberty: setup negative, cedar_pdffr_1's fall setup at the characterisation point set to 1 ps | `lib_negative_setup` | `build/damage/liberty/setup_pt_1ps/cedar__tt_025C_1v80.lib` | `^cedar_pdffr_1 setup fall: 0\.001 ns at [0-9.]+ ns transitions, not negative$` |
| fault | tt Liberty: setup negative, cedar_pdffr_1's fall setup at the characterisation point set to 0 ps | `lib_negative_setup` | `build/damage/liberty/setup_pt_0/cedar__tt_025C_1v80.lib` | `^cedar_pdffr_1 setup fall: 0 ns at [0-9.]+ ns transitions, not negative$` |
| check | tt Liberty: setup negative, cedar_pdffr_1's fall setup at the characterisation point set to -1 ps | `lib_negative_setup` | `build/damage/liberty/setup_pt_in/cedar__tt_025C_1v80.lib` |  |
| fault | OpenSTA at tt: setup negative, cedar_pdffr_1's fall setup table set to 1 ps | `sta_negative_setup` | `build/damage/liberty/setup_tb_1ps/sta.rpt` | `^cedar_pdffr_1 setup D fall: library setup time 0\.001000 ns, not negative$` |
| fault | OpenSTA at tt: setup negative, cedar_pdffr_1's fall setup table set to 0 ps | `sta_negative_setup` | `build/damage/liberty/setup_tb_0/sta.rpt` | `^cedar_pdffr_1 setup D fall: library setup time 0\.000000 ns, not negative$` |
| check | OpenSTA at tt: setup negative, cedar_pdffr_1's fall setup table set to -1 ps | `sta_negative_setup` | `build/damage/liberty/setup_tb_in/sta.rpt` |  |
| check | cedar_pdff_1 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdff_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_1 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_1 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_1 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_1 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdff_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_1 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_1 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_1 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_1 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdff_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_1 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_1 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_1 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_1 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdff_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_1 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_1 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_1 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_2 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdff_2/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_2 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_2/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_2/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_2 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_2/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_2/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_2 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_2/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_2/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_2 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdff_2/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_2 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_2 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_2 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_2 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdff_2/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_2 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_2/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_2/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_2 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_2/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_2/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_2 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_2/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_2/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_2 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdff_2/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_2 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_2 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_2 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_2/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_2/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_4 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdff_4/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_4 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_4/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_4/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_4 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_4/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_4/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_4 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdff_4/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdff_4/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdff_4 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdff_4/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_4 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_4 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_4 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdff_4 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdff_4/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_4 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_4/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_4/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_4 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_4/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_4/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_4 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdff_4/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdff_4/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdff_4 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdff_4/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_4 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_4 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdff_4 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdff_4/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdff_4/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdffr_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffr_1 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffr_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffr_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffr_1 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffr_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffr_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffr_1 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffr_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffr_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffr_1 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdffr_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdffr_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffr_1 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffr_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffr_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffr_1 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffr_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffr_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffr_1 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffr_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffr_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffr_1 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdffr_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffr_1 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffr_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffr_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdffs_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffs_1 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffs_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffs_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffs_1 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffs_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffs_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffs_1 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffs_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffs_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffs_1 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdffs_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdffs_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffs_1 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffs_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffs_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffs_1 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffs_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffs_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffs_1 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffs_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffs_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffs_1 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdffs_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffs_1 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffs_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffs_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins measured at tt_025C_1v80 | `margins_measured` | `build/cedar_pdffn_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffn_1 margins limits at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffn_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffn_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffn_1 margins pulses re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffn_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffn_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffn_1 margins fights re-measured at tt_025C_1v80 | `verify_agree` | `build/cedar_pdffn_1/verify_tt_025C_1v80.rpt`<br>`build/cedar_pdffn_1/margins_tt_025C_1v80.tcl` |  |
| check | cedar_pdffn_1 margins measured at ss_100C_1v60 | `margins_measured` | `build/cedar_pdffn_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins limits at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins pulses re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins fights re-measured at ss_100C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_100C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_100C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins measured at ff_n40C_1v95 | `margins_measured` | `build/cedar_pdffn_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffn_1 margins limits at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffn_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffn_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffn_1 margins pulses re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffn_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffn_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffn_1 margins fights re-measured at ff_n40C_1v95 | `verify_agree` | `build/cedar_pdffn_1/verify_ff_n40C_1v95.rpt`<br>`build/cedar_pdffn_1/margins_ff_n40C_1v95.tcl` |  |
| check | cedar_pdffn_1 margins measured at ss_n40C_1v60 | `margins_measured` | `build/cedar_pdffn_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins limits at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins pulses re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_n40C_1v60.tcl` |  |
| check | cedar_pdffn_1 margins fights re-measured at ss_n40C_1v60 | `verify_agree` | `build/cedar_pdffn_1/verify_ss_n40C_1v60.rpt`<br>`build/cedar_pdffn_1/margins_ss_n40C_1v60.tcl` |  |
| fault | cedar_pdff_1 margins measured at ss_100C_1v60, each figure misreported | `margins_measured` | `build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `q[01]: verdict 'runt' where its figures give 'counts'` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the write bracket misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `write q=\d \S+ ps: expect pass, stated fail, ` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the noise bracket misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `noise q=\d \S+ fC: expect pass, got fail` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse widths misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=[01] width: reported \S+ ps, remeasured \S+ ps \(more than` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse ends misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=[01] end: reported \S+ ps, remeasured \S+ ps` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse peaks misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=[01] peak: reported \S+%, remeasured \S+% \(more than` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse troughs misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=[01] trough: reported \S+%, remeasured \S+% \(more than` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse verdicts misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=[01] verdict: reported runt, remeasured counts` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the pulse width misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `pulse q=either width: reported \S+ ps, remeasured \S+ ps \(more than` |
| fault | cedar_pdff_1 margins at ss_100C_1v60, the fights misreported | `verify_agree` | `build/damage/margins/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `fight q=[01]: reported [0-9.]+, remeasured \S+` |
| check | cedar_pdff_1 margins at ss_100C_1v60, the write brackets half a step low | `verify_agree` | `build/damage/margins_inside/cedar_pdff_1/verify_ss_100C_1v60.rpt`<br>`build/damage/margins_inside/cedar_pdff_1/margins_ss_100C_1v60.tcl` |  |
| check | margins verify line, write failed as expected | `verify_case` |  |  |
| check | margins verify line, write failed, the looser unresolved | `verify_case` |  |  |
| check | margins verify line, write passed as expected | `verify_case` |  |  |
| check | margins verify line, write passed, the stricter unsettled | `verify_case` |  |  |
| fault | margins verify line, write below the limit, stated passed | `verify_case` |  | `^write q=1 221.9 ps: expect fail, stated pass,` |
| fault | margins verify line, write below the limit, stricter passed | `verify_case` |  | `^write q=1 221.9 ps: expect fail, stated fail, looser fail, stricter pass$` |
| fault | margins verify line, write at the limit, stated failed | `verify_case` |  | `^write q=0 303.1 ps: expect pass, stated fail,` |
| fault | margins verify line, write at the limit, looser failed | `verify_case` |  | `^write q=0 303.1 ps: expect pass, stated pass, looser fail,` |
| check | margins verify line, noise flipped as expected | `verify_case` |  |  |
| fault | margins verify line, noise held above the limit | `verify_case` |  | `^noise q=0 7.084 fC: expect fail, got pass$` |
| fault | margins verify line, noise flipped at the limit | `verify_case` |  | `^noise q=1 6.945 fC: expect pass, got fail$` |
| check | margins verify line, pulse 5 ps wider | `verify_case` |  |  |
| fault | margins verify line, pulse 5.1 ps wider | `verify_case` |  | `^pulse q=1 width: reported 400.0 ps, remeasured 405.1 ps \(more than 5.0 ps apart\)$` |
| check | margins verify line, pulse 5 ps narrower | `verify_case` |  |  |
| fault | margins verify line, pulse 5.1 ps narrower | `verify_case` |  | `^pulse q=0 width: reported 400.0 ps, remeasured 394.9 ps \(more than` |
| fault | margins verify line, narrower pulse 5.1 ps wider | `verify_case` |  | `^pulse q=either width: reported 400.0 ps` |
| check | margins verify line, end 5 ps later | `verify_case` |  |  |
| fault | margins verify line, end 5.1 ps later | `verify_case` |  | `^pulse q=1 end: reported 520.0 ps, remeasured 525.1 ps \(more than` |
| check | margins verify line, end 5 ps earlier | `verify_case` |  |  |
| fault | margins verify line, end 5.1 ps earlier | `verify_case` |  | `^pulse q=1 end: reported 520.0 ps, remeasured 514.9 ps \(more than` |
| check | margins verify line, no end in both | `verify_case` |  |  |
| fault | margins verify line, no end reported, one re-measured | `verify_case` |  | `^pulse q=0 end: reported - ps, remeasured 520.0 ps$` |
| check | margins verify line, peak 1 point higher | `verify_case` |  |  |
| fault | margins verify line, peak 1.1 points higher | `verify_case` |  | `^pulse q=1 peak: reported 84.0%, remeasured 85.1% \(more than 1.0 point` |
| check | margins verify line, peak 1 point lower | `verify_case` |  |  |
| fault | margins verify line, peak 1.1 points lower | `verify_case` |  | `^pulse q=1 peak: reported 84.0%, remeasured 82.9% \(more than` |
| check | margins verify line, trough 1 point higher | `verify_case` |  |  |
| fault | margins verify line, trough 1.1 points higher | `verify_case` |  | `^pulse q=0 trough: reported -1.0%, remeasured 0.1% \(more than` |
| check | margins verify line, verdict the same | `verify_case` |  |  |
| fault | margins verify line, verdict differs | `verify_case` |  | `^pulse q=0 verdict: reported counts, remeasured runt$` |
| check | margins verify line, fight 5% above | `verify_case` |  |  |
| fault | margins verify line, fight 5.1% above | `verify_case` |  | `^fight q=0: reported 2.000, remeasured 2.102 \(more than 5.0% apart\)$` |
| check | margins verify line, fight 5% below | `verify_case` |  |  |
| fault | margins verify line, fight 5.1% below | `verify_case` |  | `^fight q=0: reported 2.000, remeasured 1.898 \(more than` |
| check | margins verify line, keeper helps in both | `verify_case` |  |  |
| fault | margins verify line, keeper helps, re-measured fighting | `verify_case` |  | `^fight q=1: reported helps, remeasured 2.000$` |
| fault | margins verify line, keeper fighting, re-measured helping | `verify_case` |  | `^fight q=1: reported 2.000, remeasured helps$` |
| fault | margins verify line, fight unmeasured in both | `verify_case` |  | `^fight q=1: reported -, remeasured -$` |
| fault | margins verify line, a line of no known kind | `verify_case` |  | `^unreadable line: pulse q=1 height` |
| check | margins verify report, complete, limits | `verify_judge` |  |  |
| check | margins verify report, complete, pulses | `verify_judge` |  |  |
| check | margins verify report, complete, fights | `verify_judge` |  |  |
| fault | margins verify report, no noise line at qmax held | `verify_judge` |  | `^no noise line for Q=0 at 50.000 fC \(expect pass\)$` |
| fault | margins verify report, no noise line above the charge held | `verify_judge` |  | `^no noise line for Q=1 at 7.084 fC \(expect fail\)$` |
| fault | margins verify report, no write lines of one value | `verify_judge` |  | `^no write line for Q=1 at 219.9 ps \(expect fail\); no write line for Q=1 at 225.9 ps \(expect pass\)$` |
| fault | margins verify report, a write line at another width | `verify_judge` |  | `^no write line for Q=0 at 305.1 ps \(expect pass\)$` |
| fault | margins verify report, no verdict line | `verify_judge` |  | `^no pulse q=1 verdict line$` |
| fault | margins verify report, no fight line | `verify_judge` |  | `^no fight q=0 line$` |
| fault | margins verify report, one peak off among lines that agree | `verify_judge` |  | `^pulse q=0 peak: reported 102.3%, remeasured 104.3% \(more than [^;]*$` |
| fault | margins verify report, another cell's report | `verify_judge` |  | `^not a verify report of cedar_pdff_1 at ss_100C_1v60` |
| check | pulse judgement, peak at the band's edge | `pulse_case` |  |  |
| fault | pulse judgement, peak one ulp below the band's edge | `pulse_case` |  | `^runt: ` |
| check | pulse judgement, trough at the band's edge | `pulse_case` |  |  |
| fault | pulse judgement, trough one ulp above the band's edge | `pulse_case` |  | `^runt: ` |
| check | pulse judgement, end at the bound | `pulse_case` |  |  |
| fault | pulse judgement, end one ulp after the bound | `pulse_case` |  | `^not ended: ` |
| fault | pulse judgement, no end in the window | `pulse_case` |  | `^not ended: ` |
| fault | pulse judgement, peak at 50% | `pulse_case` |  | `^runt: ` |
| fault | pulse judgement, peak one ulp below 50% | `pulse_case` |  | `^collapsed: ` |
| fault | a cell's pulses, the write-0 one a runt | `pulses_count` |  | `^q0: runt \([^;]*$` |
| check | cedar_pdff_1 with P1 shrunk: lvs against its own CDL | `lvs_match` | `build/damage/p1_shrunk/cedar_pdff_1/lvs.rpt` |  |
| fault | cedar_pdff_1 with P1 shrunk: lvs against the cell's CDL | `lvs_match` | `build/damage/p1_shrunk/cedar_pdff_1/lvs_original.rpt` | `property errors: layout sky130_fd_pr__pfet_01v8_hvt:\S+ [lL]=1\.0 / reference sky130_fd_pr__pfet_01v8_hvt:P1 L=0\.15` |
| fault | cedar_pdff_1 pulses at ss_100C_1v60, P1 shrunk | `pulse_counted` | `build/damage/p1_shrunk/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `^q[01]: collapsed \(` |
| fault | cedar_pdff_1 write margin at ss_100C_1v60, P1 shrunk | `margin_goal` | `build/damage/p1_shrunk/cedar_pdff_1/margins_ss_100C_1v60.tcl` | `^write margin at ss_100C_1v60: -100% \(pulse 0 ps: q1 collapsed, q0 collapsed,` |
| fault | cedar_pdff_1 capture with P1 shrunk | `capture_match` | `build/damage/p1_shrunk/cedar_pdff_1/capture.rpt` | `: MISMATCH; ngspice Q differs at bit \d+` |
| check | pin access: two on-grid points per signal pin | `pinaccess_ok` | `build/pinaccess.rpt` |  |
| fault | pin access, cedar_pdff_1's data pin li1 shrunk | `pinaccess_ok` | `build/damage/pinaccess/shrink/pinaccess.rpt` | `^fewer than \d+ access points: cedar_pdff_1 D \(0\)$` |
| fault | pin access, cedar_pdff_1's data pin cut to one point | `pinaccess_ok` | `build/damage/pinaccess/points_1/pinaccess.rpt` | `^fewer than \d+ access points: cedar_pdff_1 D \(1\)$` |
| check | pin access, cedar_pdff_1's data pin cut to two points | `pinaccess_ok` | `build/damage/pinaccess/points_2/pinaccess.rpt` |  |
| check | a view generator (views/verilog.tcl) made to fail turns the run red | `redrun_red` | `build/redrun/view/sabotaged/report` |  |
| check | a view generator (views/verilog.tcl) intact: the same checks pass (control) | `redrun_green` | `build/redrun/view/control/report` |  |
| check | the characteriser at ss_100C_1v60 (char/nldm.tcl) made to fail turns the run red | `redrun_red` | `build/redrun/char/sabotaged/report` |  |
| check | the characteriser at ss_100C_1v60 (char/nldm.tcl) intact: the same checks pass (control) | `redrun_green` | `build/redrun/char/control/report` |  |
| check | the extraction with R and C (flow/extract.tcl) made to fail turns the run red | `redrun_red` | `build/redrun/extract/sabotaged/report` |  |
| check | the extraction with R and C (flow/extract.tcl) intact: the same checks pass (control) | `redrun_green` | `build/redrun/extract/control/report` |  |
| check | make release refuses while docs/unmet.md holds rows, naming each | `release_refuses` | `build/checks/release/make.rpt`<br>`docs/unmet.md`<br>`build/release/cedar-0.1.0.tar.gz` |  |
| check | release from a list without rows packs every view | `release_packs` | `build/checks/release/norows.rpt`<br>`build/checks/release/norows/cedar-0.1.0.tar.gz` |  |
| check | release from a list of one row refuses, naming it | `release_refuses` | `build/checks/release/onerow.rpt`<br>`tests/cases/unmet_onerow.md`<br>`build/checks/release/onerow/cedar-0.1.0.tar.gz` |  |
| fault | release refusal, judged on a run that packed though the list held a row | `release_refuses` | `build/checks/release/norows.rpt`<br>`tests/cases/unmet_onerow.md`<br>`build/checks/release/norows/cedar-0.1.0.tar.gz` | `^release exited 0; no refusal said; ` |
| fault | release refusal of one row, judged against a list of two | `release_refuses` | `build/checks/release/onerow.rpt`<br>`tests/cases/unmet_tworows.md`<br>`build/checks/release/onerow/cedar-0.1.0.tar.gz` | `^the refusal does not name cedar_pdffn_1: area$` |
| fault | release packs every view, judged on a refusal | `release_packs` | `build/checks/release/onerow.rpt`<br>`build/checks/release/onerow/cedar-0.1.0.tar.gz` | `^release did not succeed: release: refused: ` |
| fault | release packs every view, cedar_pdff_1's LEF left out | `release_packs` | `build/damage/release/noview.rpt`<br>`build/damage/release/noview/cedar-0.1.0.tar.gz` | `^missing cedar-[^/]+/lef/cedar_pdff_1\.lef$` |
| check | docs/unmet.md up to date | `current` | `docs/unmet.md` |  |
| check | docs/unmet.md names every figure a datasheet calls missed | `lists_datasheet_misses` | `docs/unmet.md` |  |
| fault | docs/unmet.md names every miss, a row dropped | `lists_datasheet_misses` | `build/damage/unmet/drop.md` | `called missed but not in \S+: (.*; )?cedar_pdff_1: area(;\|$)` |
| check | docs/unmet.md rows each supported by a measurement | `rows_supported` | `docs/unmet.md` |  |
| fault | docs/unmet.md rows supported, a met figure added as a row | `rows_supported` | `build/damage/unmet/add.md` | `(^\|; )cedar_pdff_1: [^:]+: '[^']*' meets '` |
| check | goal area, ratio at its limit | `goal_met` |  |  |
| fault | goal area, ratio one ulp past its limit | `goal_met` |  | `^area: ` |
| check | goal tsq_tt, ratio 0.60 at its limit | `goal_met` |  |  |
| fault | goal tsq_tt, ratio one ulp past 0.60 | `goal_met` |  | `^Tsu\+Tcq at tt_025C_1v80: ` |
| check | goal setup, setup one ulp below zero | `goal_met` |  |  |
| fault | goal setup, setup at zero | `goal_met` |  | `^setup at tt_025C_1v80: ` |
| check | goal dmin, Dmin at its limit | `goal_met` |  |  |
| fault | goal dmin, Dmin one ulp past its limit | `goal_met` |  | `^Dmin \(hold less the shortest clock-to-Q\) at tt_025C_1v80: ` |
| check | goal load, load at the kit's | `goal_met` |  |  |
| fault | goal load, load one ulp short | `goal_met` |  | `^largest load on the output: ` |
| check | goal margin_ss100, margin at its limit | `goal_met` |  |  |
| fault | goal margin_ss100, margin one ulp short | `goal_met` |  | `^write margin at ss_100C_1v60: ` |
| check | goal margin_tt, margin 0 at tt, its limit | `goal_met` |  |  |
| fault | goal margin_tt, margin one ulp below 0 at tt | `goal_met` |  | `^write margin at tt_025C_1v80: ` |
| fault | goal margin_ff, margin of a failed pulse | `goal_met` |  | `^write margin at ff_n40C_1v95: ` |
| check | goal capture_ss_n40C, capture matched | `goal_met` |  |  |
| fault | goal capture_ss_n40C, capture mismatched | `goal_met` |  | `^capture at ss_n40C_1v60: ` |
| check | goals::figures, the falling edge worst | `figures_are` |  |  |
| fault | goals::figures with min and max swapped, the falling edge worst | `figures_are` |  | `^(tcq\|setup\|hold\|sum\|dmin) \S+, want ` |
| check | goals::figures, the rising edge worst | `figures_are` |  |  |
| fault | goals::figures with min and max swapped, the rising edge worst | `figures_are` |  | `^(tcq\|setup\|hold\|sum\|dmin) \S+, want ` |
| check | goals::figures, Tsu+Tcq worst on the edge with the shorter clock-to-Q | `figures_are` |  |  |
| fault | goals::figures with min and max swapped, Tsu+Tcq worst on the edge with the shorter clock-to-Q | `figures_are` |  | `^(tcq\|setup\|hold\|sum\|dmin) \S+, want ` |
| check | cells/cedar_pdff_1/cedar_pdff_1.lef up to date | `current` | `cells/cedar_pdff_1/cedar_pdff_1.lef` |  |
| check | cedar_pdff_1 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdff_1/cedar_pdff_1.lef` |  |
| fault | cedar_pdff_1 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdff_1/cedar_pdff_1.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdff_1 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdff_1/openroad_read.rpt` |  |
| fault | cedar_pdff_1 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdff_1/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cells/cedar_pdff_2/cedar_pdff_2.lef up to date | `current` | `cells/cedar_pdff_2/cedar_pdff_2.lef` |  |
| check | cedar_pdff_2 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdff_2/cedar_pdff_2.lef` |  |
| fault | cedar_pdff_2 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdff_2/cedar_pdff_2.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdff_2 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdff_2/openroad_read.rpt` |  |
| fault | cedar_pdff_2 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdff_2/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cells/cedar_pdff_4/cedar_pdff_4.lef up to date | `current` | `cells/cedar_pdff_4/cedar_pdff_4.lef` |  |
| check | cedar_pdff_4 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdff_4/cedar_pdff_4.lef` |  |
| fault | cedar_pdff_4 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdff_4/cedar_pdff_4.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdff_4 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdff_4/openroad_read.rpt` |  |
| fault | cedar_pdff_4 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdff_4/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cells/cedar_pdffr_1/cedar_pdffr_1.lef up to date | `current` | `cells/cedar_pdffr_1/cedar_pdffr_1.lef` |  |
| check | cedar_pdffr_1 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdffr_1/cedar_pdffr_1.lef` |  |
| fault | cedar_pdffr_1 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdffr_1/cedar_pdffr_1.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdffr_1 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdffr_1/openroad_read.rpt` |  |
| fault | cedar_pdffr_1 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdffr_1/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cells/cedar_pdffs_1/cedar_pdffs_1.lef up to date | `current` | `cells/cedar_pdffs_1/cedar_pdffs_1.lef` |  |
| check | cedar_pdffs_1 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdffs_1/cedar_pdffs_1.lef` |  |
| fault | cedar_pdffs_1 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdffs_1/cedar_pdffs_1.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdffs_1 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdffs_1/openroad_read.rpt` |  |
| fault | cedar_pdffs_1 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdffs_1/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cells/cedar_pdffn_1/cedar_pdffn_1.lef up to date | `current` | `cells/cedar_pdffn_1/cedar_pdffn_1.lef` |  |
| check | cedar_pdffn_1 lef well-formed for unithd | `lef_sane` | `cells/cedar_pdffn_1/cedar_pdffn_1.lef` |  |
| fault | cedar_pdffn_1 lef well-formed, site renamed | `lef_sane` | `build/damage/lef_site/cedar_pdffn_1/cedar_pdffn_1.lef` | `^SITE cedar_no_such_site, not unithd$` |
| check | cedar_pdffn_1 lef read by openroad without warnings | `openroad_clean` | `build/cedar_pdffn_1/openroad_read.rpt` |  |
| fault | cedar_pdffn_1 lef read by openroad, site renamed | `openroad_clean` | `build/damage/lef_site/cedar_pdffn_1/openroad_read.rpt` | `; (warning\|error): .*\mcedar_no_such_site\M` |
| check | cedar_pdff_1 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdff_1/lefcheck.rpt` |  |
| fault | cedar_pdff_1 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdff_1/lefcheck.rpt` | `^cedar_pdff_1 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | cedar_pdff_2 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdff_2/lefcheck.rpt` |  |
| fault | cedar_pdff_2 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdff_2/lefcheck.rpt` | `^cedar_pdff_2 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | cedar_pdff_4 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdff_4/lefcheck.rpt` |  |
| fault | cedar_pdff_4 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdff_4/lefcheck.rpt` | `^cedar_pdff_4 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | cedar_pdffr_1 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdffr_1/lefcheck.rpt` |  |
| fault | cedar_pdffr_1 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdffr_1/lefcheck.rpt` | `^cedar_pdffr_1 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | cedar_pdffs_1 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdffs_1/lefcheck.rpt` |  |
| fault | cedar_pdffs_1 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdffs_1/lefcheck.rpt` | `^cedar_pdffs_1 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | cedar_pdffn_1 lef pins on the layout's shapes | `lefcheck_ok` | `build/cedar_pdffn_1/lefcheck.rpt` |  |
| fault | cedar_pdffn_1 lef pins on the layout's shapes, data pin moved | `lefcheck_ok` | `build/damage/lef_move/cedar_pdffn_1/lefcheck.rpt` | `^cedar_pdffn_1 pins at fault: D \(D: LEF li1 rectangle [-0-9. ]+ is off the layout's li1 shapes` |
| check | tests/README.md up to date | `current` | `tests/README.md` |  |
| check | tests/README.md lists every check and planted case | `listed` | `tests/README.md` |  |

318 checks, 185 planted cases.
