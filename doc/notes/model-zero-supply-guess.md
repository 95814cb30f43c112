# Model: no operating point from the zero first guess

## 1. Cause

The first model biquad found no operating point at any corner. ngspice reported a singular matrix at node r, then failed gmin stepping, source stepping and the transient fallback, and every node of the filter came out as nan. A single model DDCCTA between ideal sources failed the same way.

The follower's soft clip divided the target voltage by its swing, x_swing times half the supply. ngspice starts every solve from 0 V on every node, so the supply seen by the model at the first iteration is 0 V and the division gives nan, which then spreads through the matrix. Taking the clip out of the equation let the single cell solve. Replacing the eighth power in the clip by products and square roots did not, so the power function was not the cause.

## 2. Fix

The swing is held at 0.1 V or more (model/ddccta.va). The TA's bias current is clamped to 0.1 nA to 2 uA for the same reason: at the first guess no current flows into the iset pin, and ln(0) would overflow. Both limits lie outside every point that a solve reaches, so they leave the figures unchanged. With them the model biquad solves at every code and corner.
