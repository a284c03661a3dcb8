# Standby could not be left

## 1. Failure

dll_ctrl drove rx_en from its registered enable alone. With that dll_ctrl and a logic bench whose behavioural loop takes its reference only through rx_en, rx_en fell 35.2 ns after standby rose in case standby_wake (tt tables, 500 MHz) and clk_div stopped. When standby fell, rx_en stayed low, no clk_div edge came in the next ten reference periods and no lock came within 1000 ns. Case wake_400_to_600 failed the same way, and the bench reported 9 failures, all in these two cases (python3 -m benches.logic on a copy of commit acb1698 with the planted registered rx_en, tt tables, 0.010 CPU-minutes).

The logic bench as it was before this fix passed all 12 cases with the same RTL (python3 -m benches.logic at commit 90f5634, 0.012 CPU-minutes). Its behavioural loop enabled the reference with its own gate "rx_en or not standby", which the IP lacked.

## 2. Cause

dll_ctrl is clocked by clk_div alone, and clk_div comes from the reference receiver that dll_ctrl turns off in standby. Once the receiver is off, no clock edge is left to sample standby falling.

## 3. Fix

rx_en is the registered enable or the inverse of standby, so standby falling enables the reference receiver at once, without a clock edge. The registered enable takes over once dll_ctrl has left standby. The behavioural loop carries no gate of its own and takes its reference through rx_en alone, as dll_core does.

The standby cases of the logic bench check the wake path as follows:

- no clk_div edge from the fall of rx_en until standby falls,
- rx_en high within 10 ps of standby falling, with clk_div still stopped,
- clk_div running again within ten reference periods,
- lock within 1000 ns (standby_wake) or 5000 ns (wake_400_to_600), then one period of delay 200 periods later,
- in standby_wake, the band held through standby and wake with no band change.

The fault stays planted in a test, which applies a registered rx_en with no wake path to a copy of the sources and expects exactly these two cases to fail on the wake checks.

## 4. Result

The logic bench passes its 12 cases with no failure and no unknown output (python3 -m benches.logic, commit acb1698, tt tables of the model bench from schematic runs at commit 54e42a3, 0.009 CPU-minutes). The wake figures of that run are given in the table below.

| Case | Reference | rx_en low after standby rose | clk_div back after standby fell | Relock after standby fell | Band | Band changes |
|---|---|---|---|---|---|---|
| standby_wake | 500 MHz | 35.2 ns | 3.20 ns | 116.6 ns | 3 | 0 |
| wake_400_to_600 | 400 MHz, then 600 MHz | 49.0 ns | 2.95 ns | 133.6 ns | 3 | 0 |

The relock times are those of the behavioural loop. It takes the pump as settled from the moment cp_en rises, so the slow start of the pump after a wake is not included.
