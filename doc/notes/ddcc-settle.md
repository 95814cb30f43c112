# Settle pin: wells clamped to vcm would lose the x loop

## 1. Cause

The first idea for the settle pin tied each well to vcm. With both wells held, the pair is balanced whatever x does, so the x stage runs open loop and drifts to a rail. When the pin falls, the charge on the CB of the x branch then moves well B by a third of that excursion, which the pseudo-resistors take hours to remove when cold.

## 2. Fix

Each pseudo-resistor has a transmission gate across it instead. While settle is high each well sits at the mean of its three inputs through equal switches, the x branch included, so the x loop stays closed and every CB holds the charge that the filter needs when the pin falls. The typical operating point then needed a nodeset on the local inverter output (settleb at vdd).

## 3. Run

Operating points of the biquad at the three corners with settle low, and the recovery bench at slow_cold.
