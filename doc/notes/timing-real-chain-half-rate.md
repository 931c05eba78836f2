# Timing: chain deck on the half-rate path

With the half-rate selection the real path (tank crossing, tank buffer, the divider's current-mode latch and converter, selection gate) takes 385 to 610 ps, more than a tank period. The chain deck's measurement took the last ck fall ahead of selpulse's fall and the last tank crossing ahead of that. At slow the converter and selection alone take more than a tank period from ckb's rise, so that search landed one tank period late (development chain deck: 347 ps where the path takes 666 ps). The measurement now steps back one stage at a time, from selpulse's fall to half's fall, the divider's slave output rising (xdiv.sp), ckb's rise and the tank's falling crossing, each stage being shorter than its signal's period. The unit test puts the selpulse fall more than a tank period after its crossing.

The replica is now about as long, and in the first run at slow calpulse had not fallen when the chain deck's run ended at 7.6 ns (pulse centre at 7.01 ns, replica about 630 ps). The deck now runs to 7.8 ns, which adds about 3 % to each chain run.
