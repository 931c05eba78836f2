# Model bench: the filter fault crashed instead of failing lock_time

With the loop filter's capacitor entered in nF (`faults/filter_units.patch`), the characterisation fitted a filter
time constant of 12.4 us in place of 11.8 ns (typical, schematic). The model's parameter reader accepted at most
1 us, so every lock-time run stopped with a model error, the model bench exited with status 1, and signoff read the
fault's run as a crash, which is no catch (clean-clone run of 17c6c59, faults check failed).

The model now accepts filter time constants up to 100 us, so it simulates the slow filter. A lock-time run that
never locks counts as the run's length, 100 us, which is a lower bound of its lock time, and the supply-jitter stage
leaves its figure unmeasured when the model does not lock, without failing the bench. In the clean-clone run of
f57283d the fault gave lock_time 100 us at every corner and was caught; the clean project still gives 18.29 us.
