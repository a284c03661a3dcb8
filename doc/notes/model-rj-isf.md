# Random jitter from charge kicks and node noise

## 1. Failure

The model's random jitter did not come from the method of the plan (design review, section "Review of the logic in the loop", R21). Each stage's delay sensitivity was taken as dq / I, and its noise as the bias leg's white floor through a fixed ratio of device widths. The receivers, line gate and spine driver were left out, and no time-domain run checked the figure. The row rj (3.71 ps at tt) and the three recorded attempts at the line rested on that estimate.

## 2. Fix

The model bench now measures the sensitivity and the noise of every node between the pad and the far end, at the lock point of band 0 at 500 MHz. Band 0 has the lowest lock point at every corner (0.429, 0.526 and 0.358 V at tt, ss and ff), so its line runs on the least current and its stages switch slowest. The code is model/isf.py, and the decks are benches/model_isf.sp and benches/model_isf_noise.sp.

1. A pilot transient of the open forward path (benches/loop_forward.spice, the pump disabled as the bias sink, vctrl held) runs for 24 cycles at T/200. In its 21st cycle it finds, for every node, the transition that a rising pad edge causes, and the times at which the node passes 5% and 95% of its swing. The kick window opens 0.75 of that time early and closes 0.25 late.
2. The kick run repeats the pilot and kicks each node 20 times, one kick a cycle, from cycle 24 on. Ten phases spread over the window each get a kick of either sign in two cycles running, and the sensitivity at the phase is the half difference of the two far-end delays divided by the charge. The charges move a node by a few mV and its far-end edge by about 1 ps. The two feedback-receiver nodes ride on the first two forward nodes' cycles and are read as the receiver's own delay, rfb less far end.
3. The noise deck holds the line's bias nodes and the arm flop's output at their pilot levels. For every node and each of seven instants over its window, it forces the node and the net that drives its stage to their pilot levels through noiseless switches and reads the node's short-circuit noise current from .noise, 1 kHz to 2 GHz, with the default solver.
4. The white part, the density at 1 GHz, moves each edge alone. Its variance is half the integral of the squared sensitivity times the density, over the window. The part above it, mostly flicker below 1 MHz, moves neighbouring edges alike, so its weights add coherently over the window. The white variance is spread evenly up to 250 MHz.
5. The loop passes each node by its own path. The receiver's input stage and output drive the detector as well as the line, so their noise is common to both detector inputs and passes unchanged. The receiver's buffer, the line gate, the line and the spine driver are inside the loop and are high-passed at the loop bandwidth of band 0. The feedback receiver's input stage and output are low-passed. The line has four rising and four falling stages, which count once each.
6. The line's bias stays on .noise of its leg as a modulation of the whole line's delay, high-passed. Only its noise above the leg's 1 GHz floor counts, since the stages' kicks take the white part.

## 3. Failures met in the bench

Kicks of one sign piled up in the bench. In the first kick run every kick added charge, and the unkicked cycles between them wandered by 0.3 ps at tt, while the line's kicks moved the far end by 1.2 ps. A kick couples into the slow bias nodes, pbias, nbias and the receivers' vbn, through the starving devices' overlap capacitance, and the next kick arrives before they recover. Kicks in pairs of either sign cancel that, and the half difference of a pair also cancels any shift common to both, so the run needs no baseline cycles.

The line was also still settling 12 cycles after arming. The far-end delay at tt crept by 0.3 ps a cycle at cycle 8 and by 0.01 ps a cycle near cycle 20. The pilot and the first kick now come after 24 cycles, and the three cycles before the first kick agree within 0.03 ps at every corner (settled_spread_s in the tables).

The noise deck's operating point failed at one of 112 points on the whole forward path. A receiver output forced between the rails held the detector's flops at their trip point. A forced node's load does not change the current into its source, so the detector's clock inputs now sit on a quiet net, the pump is left out and a source sinks the line's ibias leg, and the deck runs with rshunt of 1 Gohm and gmin of 1e-10. Every point converges at every corner.

## 4. Time step, kick width and kick size

The kick run was compared at tt at T/100 and T/200, and at T/200 with a 2 ps and a 10 ps kick and with the kick charges at one and four times their values, on four nodes (working copy of commit 684e208, schematic). The sum of the squared sensitivities of the line's rising stage, which sets the largest share, was the same within 0.1% for either width and rose by 5.5% at four times the charge, so the charges stay where they are. At T/100 the line's share rose by 4%, and the receiver nodes' sensitivities scattered by up to their own size between the two kicks of a pair, so T/200 is kept. The receiver nodes moved by 12% to 14% with the kick width, which changes the total by less than 0.01 ps.

The two kicks of a pair do not always give equal and opposite far-end shifts. On the receivers and the line gate their mean moved by up to 0.5 ps at tt and 1 ps at ff. At tt it did not change with four times the charge, so it is numerical and not the node's response, and the half difference removes it. The tables keep it as pair_mean_shift_s.

## 5. Result

The table below gives rj and its shares from `python3 -m model.bench --corner C --save model/params/C.json` on the working copy of commit 684e208 with the charge-kick code (schematic). The kick run takes 5.3 CPU-minutes a corner, the noise deck 1.0 and the pilot 0.5, and the model bench 10.2 CPU-minutes at tt under signoff.

| Share (ps rms) | tt | ss | ff |
|---|---|---|---|
| Line bias | 2.88 | 2.13 | 2.66 |
| Line stages | 1.55 | 1.41 | 1.65 |
| Reference receiver | 0.24 | 0.43 | 0.17 |
| Spine driver | 0.09 | 0.13 | 0.08 |
| Feedback receiver | 0.05 | 0.08 | 0.04 |
| Line gate | 0.04 | 0.06 | 0.02 |
| Total | 3.29 | 2.59 | 3.14 |

The stage share is 1.55 ps at tt against 2.34 ps on the old estimate, which took each stage's delay sensitivity as dq / I over its whole delay. The bias share is unchanged. The row stays over its limit at tt and ff, and the line's bias remains the part to work on (note on the random jitter estimate over its limit).

## 6. Check against a seeded-noise transient

model/isf_check.py (`make isf_check`) checks the stage share once at tt against a transient with seeded noise sources. It runs the kick deck at band 0's lock point with a held Gaussian current (trrandom, held for T/200) into each of the eight stage outputs instead of the kicks, for 24 settling cycles and 301 judged pad edges at T/200, and takes the rms of the far-end delays about their mean. Each source has the white density of its stage's kind at the bias instant nearest the phase where the kind's squared sensitivity is centred, and sigma = sqrt(S / (2 T/200)). The same density goes into the prediction from the kicks, four stages of each kind times half the integral of the squared sensitivity times S. `.options seed=1` in the included source file seeds every source, and two short runs with the same seed gave identical waveforms. A run with every sigma at zero gives the numerical floor, which is removed in quadrature.

The table below gives one hand run of `python3 -m model.isf_check` on the tables of commit 2688642 at tt (schematic).

| Figure | Value |
|---|---|
| White density, falling stages (A^2/Hz) | 4.89e-24 |
| White density, rising stages (A^2/Hz) | 7.34e-24 |
| rms of the far-end delay, seeded noise (ps) | 1.635 |
| Standard error of that rms, 301 edges (ps) | 0.067 |
| Floor of the run without noise (fs) | 31.9 |
| Stage share predicted from the kicks, same densities (ps) | 1.571 |
| Ratio, transient to kicks | 1.041 |
| CPU of the two runs (minutes) | 46.1 |

The two agree within one standard error of the transient's figure. The delays of the noisy run are close to independent from edge to edge (lag-one correlation 0.077) and close to Gaussian (kurtosis 3.2). The check holds every stage's density at one instant, so it tests the sensitivities and the sum over stages, not the interpolation of the density over the switching, which the model bench uses. It also stands the middle stages (n4, n5) in for the first and last, which drive from the line gate and into the spine driver. Each trrandom source puts a breakpoint every T/200, so each run takes about 22 CPU-minutes, and the check is run by hand only.
