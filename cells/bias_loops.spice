* ----------------------------------------------------------------------------
* bias_loops.spice  bulk_bias with its vcm and vbg loops closed
* ----------------------------------------------------------------------------
.subckt bias_loops ibias vcm vbg vdd vss
xbulk ibias vcm vcm vbg vbg vdd vss bulk_bias
.ends bias_loops
