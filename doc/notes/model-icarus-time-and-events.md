# Model: Icarus pitfalls with time and cancelled events

The first model build printed `vpip_scope_from_handle called with object handle type=600` on every event and
scheduled REFCLK in the past. The package function that returned the time in seconds used `$realtime`, which Icarus 13
compiles but cannot evaluate inside a package. Simulation time is now the macro `NOW_S` from model/model_parameters.sv,
expanded in each module, so it takes that module's time unit.

The oscillator must drop a predicted crossing when VCTRL, a code or an injection changes its phase. A forked task per
prediction did not work, because Icarus evaluated the task's arguments when the thread started, after the loop that
forked them had moved on, so every thread saw the last generation and the last delay (a small test with three forks
printed generation 3 three times). Each prediction is now a nonblocking assignment with an intra-assignment delay that
carries its generation number, and the handler ignores any generation but the newest.
