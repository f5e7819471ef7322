# OpenROAD flow of demod_ctrl

demod_ctrl is placed and routed by the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform with sg13g2_stdcell. config.mk holds the design's settings, and the platform's files are read from $FLOW_HOME and are not copied. `make flow` runs the flow in build/flow, and the sign-off bench `flow` runs it in its own folder. Both call `python3 -m achtag.flow`, which deletes the previous results, runs every step up to `finish` with a fixed router seed on two cores, and then times the routed design.

## Constraints

| Port | Constraint |
|---|---|
| clk | 100 kHz clock (10000 ns), 0.2 ns setup and 0.05 ns hold uncertainty |
| rx_req, test_req, rst_n | input delay 0 to 2000 ns (20% of the period), driven by sg13g2_buf_4 |
| dout | false path, because it is asynchronous and enters the two-flop synchroniser |
| every output | output delay 0 to 2000 ns, 10 fF load |

The release of rst_n is assumed to come from logic on clk, so its recovery and removal checks are timed with the same budget as the other inputs.

## Settings

| Variable | Value | Reason |
|---|---|---|
| CORNERS | slow fast | timing is repaired at both corners |
| HOLD_SLACK_MARGIN | 0.2 ns | covers the 5% derate of the final timing, which the flow does not apply |
| CORE_UTILIZATION | 30% | leaves room for hold buffers and antenna diodes |
| PLACE_DENSITY | 0.6 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 also binds the clock tree |
| CTS_BUF_DISTANCE | 100 um | |
| MAKE_TRACKS | make_tracks.tcl | Metal1 to Metal5 on the cells' 0.48 um by 0.42 um grid |
| FASTROUTE_TCL | fastroute.tcl | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells; fill.tcl places them before detailed routing |
| OR_SEED | 7 | |

The die is about 116 um square, most of which is the platform's 17.5 um core margin for the TopMetal power ring.

## Results

achtag.flow prints the figures below. They are parsed from the tools' reports, and a missing or unreadable report stops the bench with an error.

| Figure | Source |
|---|---|
| route_violations | entries in the detailed router's violation report (checked against the count of its last iteration), plus nets that check_antennas flags on the final database |
| setup_slack_slow_ns, setup_slack_fast_ns | worst path of report_checks -path_delay max, recovery included |
| hold_slack_slow_ns, hold_slack_fast_ns | worst path of report_checks -path_delay min, removal included |

Each corner is timed in its own openroad session (sta.tcl), with the corner's Liberty as the flow lists it, the flow's SPEF of the routed design, propagated clocks, and a derate of 0.95 early and 1.05 late on cell and net delays. Every loaded net must carry parasitics. The SPEF comes from the platform's single OpenRCX rule set, so both corners are timed with nominal RC rather than the maximum and minimum RC. The GDS is written, but no DRC or LVS deck is run on it here.
