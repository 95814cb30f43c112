# DDCC pseudo-resistors: gate capacitance unbalances the wells

## 1. Cause

In each antiparallel pseudo-resistor one device has its gate on the input and its bulk on the well. With L = 4 um its gate-to-bulk capacitance was 4.4 fF at zero bias, 6.1 fF with the input 0.2 V above the well and 3.7 fF with it 0.2 V below. In the ddcc_gain bench the yp branches and the x branch sit at opposite biases, so the branch capacitances differ by about 2 fF in 500 fF. The gain error at typical, vdd = 1.6 V and vydc = 0.5 V was 0.46 %, almost all of it in magnitude.

## 2. Fix

The pseudo-resistor devices were shortened to L = 1 um (1.4 fF, varying by 0.6 fF). Their resistance at 85 C and zero bias is still 245 GOhm, because the input-side junction sets it there. The error at the same point fell to 0.28 %, and the worst point at slow_cold fell from 1.04 % to 0.55 %.

## 3. Run

ddcc_gain at typical, slow_cold and fast_hot with vydc of 0.5, 0.8 and 1.1 V, before and after the change, and a pseudo-resistor deck sweeping L from 0.15 um to 4 um at 27 C and 85 C.
