# TA: short pair devices skewed the degeneration ratio

## 1. Cause

The pair first used single low-Vt devices at L = 0.5 um. Their drains sit about 0.7 V from their sources, and drain-induced threshold lowering raised their current against the triode devices, which run with no drain voltage. The effective k fell and the transfer turned expansive: g was 0.29 uS at zero input and 0.64 uS at 100 mV. Table 1 gives the same pair W/L (100) at longer L, with degeneration scaled alike.

| Pair L | g at 0 mV | g at 100 mV |
|---|---|---|
| 0.5 um | 0.34 uS | 0.69 uS |
| 1 um | 0.48 uS | 0.63 uS |
| 2 um | 0.60 uS | 0.66 uS |

The long device behaves but puts four times the gate area on tp.

## 2. Fix

Each pair device is split in two with one gate: the lower device (140/0.7) sets the current with about 20 mV across it, and the upper one (70/0.35) takes the drain swing. The upper device's own lowering reaches the current only through the ratio of the two, so the lower device matches the triode devices. Its mismatch adds 0.1 % to sigma of g.

## 3. Run

A scratch deck (DC sweep of tp with op and on held at vcm) through signoff sim at typical, for each pair geometry.
