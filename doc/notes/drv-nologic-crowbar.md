# mul_drv: 777 uA from vdd while vdd_logic was absent

**Seen.** Bench `startup` at tt, vdd ramped to 3.3 V with vdd_logic held at 0 (R7's case): en3
stayed low as designed, but vdd drew 777 uA (i_nologic_ua) with the multiplier asleep.

**Cause.** In each of the nine weight drivers both pull-downs are off without vdd_logic, so the
cross-coupled pmos pair charged both latch nodes y and z to about vdd - |Vtp|, and the pre-driver
and driver inverters behind them sat half on: about 86 uA of crowbar current a driver. With only
the caps added (below), z still floated up by leakage to 0.49 V after 10 us, and each pre-driver
drew 0.25 uA (2.5 uA in all).

**Fix.** As in mul_drv_en: MIM caps y-to-vdd and z-to-vss (4u x 4u) so the latch powers up with y
high and z low, and an nmos xn3 (1u/0.45u, gate y) that holds z low whenever y is high. Neither adds
static current in either logic state. The bench `startup` holds it as the row
current_without_logic_supply: 2.9 nA at tt and 4.7 nA at worst (ss_hot) in the CI run.
