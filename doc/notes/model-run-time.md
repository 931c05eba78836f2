# Model run time

The model must run a 2 ms drift case and twelve lock runs a corner in seconds each. The figures below are the model
alone (benches/logic/model_step.sv at typical, placeholder parameters, injection on, 100 us of lock), in CPU seconds.

| Version | CPU s for 100 us |
|---|---|
| parameter file read again for each value | over 4 s before the first edge |
| file read once, every model input retunes the oscillator | 2.6 |
| one phase solve per time step, terms at the anchor cached | 2.2 |
| a new filter segment marked by its start time alone | 1.8 |
| simulation time read once per event, no ripple terms without ripple | 1.1 to 1.2 |

Reading the file once removed the start-up cost. The name check ran the whole name table for every line of every read
(77 values times about 90 lines times 77 names). The oscillator then solved for its next crossing three times for each
charge sharing, once for each of the filter's three outputs. It now anchors the phase on the segment's start time, and
it solves once, on a nonblocking toggle, after every port of that time step has arrived. A profile of the model
(perf on vvp) then showed most of the time in the simulator's system-function calls, so each event reads the time
once, and the ripple terms (two trigonometric calls) are skipped when there is no ripple. Writing the exponential as a
power of e was slower (2.0 s) and was not kept. The model now costs about 12 CPU s per simulated millisecond and the
logic adds about 15 %. A reset-to-lock case takes 0.47 CPU s and the 2 ms drift case 35 CPU s (typical). The whole
logic bench (198 cases and the reset test) took 246 CPU s.
