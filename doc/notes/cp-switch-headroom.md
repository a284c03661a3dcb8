# cp-switch-headroom

## 1. Failure

The first nmos steering switches were 1u/0.13u. At ss with vctrl = 0.75 V the switch needed so much gate drive at 40 uA, with body effect at 125 C, that it acted as a cascode and pulled the sink drain down to 0.37 V, below the reference diode voltage (0.51 V). The dn current fell with vctrl in the cp bench (ss, schematic).

## 2. Fix

The nmos switches were widened (3u, then 6u) and the pmos switches to 4u, so both sink and source see nearly vctrl at their drains over the window.
