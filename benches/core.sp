core: drawn core with its driver and output network at code 8, power-up and stop events
* ---------------------------------------------------------------------------
* core.sp   peak terminal voltages of the drawn core
* ---------------------------------------------------------------------------

* The sign-off netlist holds the extracted core alone, so the other blocks
* come from their schematics.
.include cells/pa_driver.spice
.include cells/pa_bias.spice
.include cells/pa_detector.spice
.include cells/pa_track_hold.spice
.include cells/pa_comparator.spice
.include cells/pa_logic_io.spice
.include cells/lastune.spice
.include benches/stop_events.inc

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The run ends 40 ns after en falls.
.control
set num_threads=1
tran 8p 261n
.endc
.end
