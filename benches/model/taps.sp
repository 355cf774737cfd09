* model block run: the divider's tap at a 1.2 V top, once nominal and once for each device's perturbation

Vtop top 0 1.2

* copy
Xdivider_K top fb_K 0 CELL
* end copy

* reltol 1e-5: the diodes carry 15 pA at slow_cold, where the signoff header's 1e-4 left the tap
* 2 uV apart between two runs of the same copy; 1e-6 found no operating point there
.options abstol=1e-16 vntol=1e-8 reltol=1e-5 gmin=1e-15

.control
set wr_singlescale
set wr_vecnames
* two points, the first at 1.2 V
dc Vtop 1.2 1.201 0.001
wrdata model_taps.txt SAVE_OUTPUT
.endc
.end
