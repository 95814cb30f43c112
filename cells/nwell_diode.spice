* nwell_diode.spice - junction scale of the n-well diode model
* ---------------------------------------------------------------------------
* The combined kit library carries no n-well to substrate diode, so the kit's
* ngspice model is included beside this file. These two scale factors only set
* its capacitance and are left at their typical value at every corner.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
