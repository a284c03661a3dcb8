# cp-reset-charge

## 1. Failure

With single long source devices the switch node pu carried about 70 fF of drain and overlap capacitance. During the 100 ps reset pulse both switches of a pair are briefly off at the crossing of their gates, so pu moves, and with a time constant near 100 ps the stored charge ends up in the dummy node instead of vctrl. The cp bench (tt, schematic) gave a net charge equivalent to -9, -17 and -22 ps at vctrl = 0.4, 0.6 and 0.8 V. A run with the dummy node tied ideally to vctrl still gave -16 ps, so the replica buffer was not the main cause.

## 2. Fix

The composite units of cp-mirror-match put a small top device at the switch node, which cuts its capacitance several times over. The nmos switches were widened to 6u so that pn stays close to vctrl. The cp bench (schematic) now gives -1, -9 and -8 ps at tt, -4, +8 and -5 ps at ss, and +4, -5 and -5 ps at ff.

## 3. Open point

The replica buffer still follows vctrl with a systematic error of about +25 mV at 0.35 V to -45 mV at 0.8 V (ss, schematic), from the two input pairs sharing one output. This error sets most of the remaining offset and moves with vctrl.
