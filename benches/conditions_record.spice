* the run's references into conditions.dat, which the post scripts read; signoff includes this
* after conditions.spice in every bench, and its control section runs before the bench's own
.csparam vrefp_v = {vrefp_v}
.csparam vrefn_v = {vrefn_v}
.control
setplot const
setscale vrefp_v
set wr_singlescale
set wr_vecnames
wrdata conditions.dat vrefn_v
unset wr_singlescale
unset wr_vecnames
.endc
