# LP noise at fast_hot: well-junction shot noise of U1 over the limit

## 1. Cause

At 85 C the two wells of U1 are held by their junctions, which carry pA. The shot noise of every source and drain junction in those wells, 2 q I coth(V / 2 n U_T) from the operating point, reaches lp through the well transimpedance, which goes as 1 / CB. With CB = 0.5 pF it gave about 173 uVrms a well, 245 uVrms for both, against 256 uVrms from .noise for the rest of the circuit (113 uVrms of that the shot noise of the two n-well diodes). The total of 354 uVrms missed the 300 uVrms limit.

## 2. Fix

CB is 1.0 pF. The noise bench at fast_hot, with CB changed in a copy of the first circuit, gave 261 uVrms (229 from .noise, 124 of shot noise). CB of 1.25 pF gave 245 uVrms but moved f0 by 4.1 % between Q 0.707 and 2 at slow_cold, against 3.3 % at 1.0 pF, because two CB load node r.

## 3. Run

`signoff sim signoff/biquad.toml noise --corner fast_hot` and `signoff sim signoff/biquad.toml qstep --corner slow_cold` in copies of commit 0972cb2 with CB of 0.5, 1.0 and 1.25 pF.

The shot term was later compared on the schematic DDCCTA and on the DDCCTA extracted from its layout, with the noise bench at fast_hot on the cells of commit 26ddcda. Table 1 gives the figures of both runs.

| Figure | Schematic | Extracted |
|---|---|---|
| n-well diode current of each U1 well | 4.400 pA | 4.400 pA |
| source-to-well bias of U1 | 60.6 mV | 45.9 mV |
| shot noise of well U1a | 83.5 uVrms | 89.6 uVrms |
| shot noise of well U1b | 83.5 uVrms | 89.5 uVrms |
| shot noise of U2 and U3 wells | 0.08 uVrms | 0.09 uVrms |
| shot term (vn_shot_uvrms) | 118.1 uVrms | 126.6 uVrms |
| .noise of the circuit | 235.9 uVrms | 238.2 uVrms |
| noise_lp (vn_uvrms) | 263.9 uVrms | 269.7 uVrms |

The wrapper diodes carry the same current in both runs, so the reading survives extraction. The extracted shot term is 7.2 % higher because the drawn source diffusion of each pair finger is 1.45 um2 and 10.58 um against 1.0875 um2 and 7.935 um in the schematic. The well's leakage then flows at a forward bias 14.7 mV lower (n U_T ln 1.33 alone gives 12 mV), which raises 2 q I coth(V / 2 n U_T) by 24 % in power. The transimpedance from each U1 well to lp is about 4 % lower on the extracted cell, which takes part of that back. Both runs meet noise_lp. The schematic pair fingers now carry the drawn source areas. The schematic figures above and the committed noise test cases are from the smaller areas and were not made again.

`make noise-cases` runs the noise bench at fast_hot with `signoff sim --schematic` and on the extracted cells, and copies both sets of tables into the test cases. The pytest cases on them check that measure.py reads the same diode current from both and gives shot terms within 10 % of each other.
