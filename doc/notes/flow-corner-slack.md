# Per-corner slack in the OpenROAD flow

The flow's final metrics give one worst setup and one worst hold slack over both corners (`finish__timing__setup__ws`, `finish__timing__hold__ws`), and its final report prints the same two numbers to two decimals. The first per-corner report, written for the final step as `report_worst_slack -corner`, stopped OpenROAD 26Q2 with STA-0562, and `sta::find_corner` does not exist there either. Its OpenSTA calls corners scenes.

Fix: `benches/flow/corner_slack.tcl` runs as the flow's POST_FINAL_REPORT_TCL, after the final SPEF is read, and writes the worst setup and hold path of each scene from `find_timing_paths -scenes CORNER` to `6_corner_slack.rpt`. `benches/flow/flow_report.py`, run by `benches/flow/flow_wake.sh`, takes the least of each check from that file and stops when it differs from the flow's own worst slack by more than 1 ps. In the run through `signoff sim` (routed layout, OpenRCX extraction) the report read:

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow (ss, 100 C, 1.60 V) | 7.8991 | 0.6214 |
| fast (ff, -40 C, 1.95 V) | 9.2513 | 0.1525 |

The worst setup path is the 10 ns bound from en to pre, and the worst hold path is `sync[0]` to `sync[1]`.
