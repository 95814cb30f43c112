* ----------------------------------------------------------------------------
* nwell_diode.spice  scale factors of the n-well diode model
* ----------------------------------------------------------------------------
* The combined kit library has no n-well to substrate diode, so the kit's
* ngspice model is loaded beside this file. Both factors scale only its
* capacitance. The kit gives 0.85 to 1.12 by process; 1.0 is used at every
* corner because a configuration can't switch them by process, and both wells
* of a pair move together.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
