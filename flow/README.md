# Calibration logic flow

The calibration logic (rtl/*.sv, top module sadrctrim_cal) goes through the kit's stock OpenROAD flow for IHP SG13G2 and is timed after routing. You start it from the project's root:

    make flow                 # or: python3 flow/run.py
    make doc/calibration_logic_layout.png

The flow works in build/flow/ and starts from scratch on every run. Each stage writes its log there (make_STAGE.log), and the stock flow's own logs and reports lie under build/flow/logs/ and build/flow/reports/.

## Figures

After routing, OpenSTA loads the routed netlist with its extracted parasitics once for each corner, with one Liberty file at a time and a 5% derate (late 1.05, early 0.95). The script prints three lines:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup or recovery slack of the slow and fast corners |
| hold_slack_ns | worst hold or removal slack of the slow and fast corners |
| violations | max slew, max capacitance and max fanout violations at both corners, plus the detailed router's DRC count |

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

The script exits non-zero when a stage fails, a report is missing or a figure can't be read.

## Settings

| File | Contents |
|---|---|
| config.mk | design, corners, floorplan, clock tree, routing and filler settings |
| constraint.sdc | the 390.625 ns clock and the port delays |
| post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| tracks.tcl | routing tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| fastroute.tcl | global routing with a layer adjustment of 0.3 |
| fillers.tcl | filler cells placed ahead of detailed routing |
| timing.tcl | the OpenSTA session of one corner |

The clock tree is built with clusters of 8 sinks at most, because the Liberty fanout limit of 8 holds on clock nets too. Timing repair waits until the tree is built and the SDC has been read again, so that port delays count from the real clock arrival. The platform's own routing tracks miss the cells' grid, and pin access alone then takes several times longer.

The modulator's bit changes between a few ns and 30 ns after the sampling edge, so bit_in is given 2 ns minimum and 40 ns maximum input delay. The reset and the trim controls (code_force, code_set) and every output are given 20% of the period.

The flow runs with 2 threads in every tool, because CI runs it beside single-thread ngspice jobs.

## Run time

On this machine one run of the logic (`signoff sim signoff/sadrctrim.toml flow --corner typical` with a load average of about 6; 5,010 cells after synthesis, about 590 of them registers) took 15 minutes of wall time and 26 minutes of CPU time on 2 threads. In the CI run of commit f65d77c, beside the other benches, it took 32 minutes of wall time and 37 minutes of CPU time. Detailed routing takes 75% of the CPU time. Its first three iterations clear about 1,500 spacing and short violations on Metal2, and its pin access is computed twice (once more in global routing), 2.2 and 2.7 CPU-minutes. Run time grows with the cell count.
