# mul_ota: power-down switches dropped 130 mV

**Seen.** First cut of `cells/mul_ota.spice`, tt: the series pmos switch of the stage-1 tail
(12.5u/0.4u, 312 uA) dropped 130 mV; the switches were sized like logic switches.

**Cause.** An sg13_hv_pmos at |Vgs| = 3.3 V, L = 0.4u, conducts only about 1/(5.2 kOhm·um): a
switch of W um has about 5.2 kOhm/W. The mirrors' headroom and their ratios (the reference diode had
its own, differently loaded switch) both moved.

**Fix.** Every supply switch is sized by the same W per uA (9u for 50 uA, 55u, 14u, 2 x 132u):
about 30 mV drop each at tt, equal in every branch, so the pmos mirrors see equal source drops.
Cost: about 0.7 pF of gate on `en3b` (stated in the cell header for the enable driver).

**Later.** The switches were removed altogether (note ota-sleep-floating-nodes.md): with ibn pulled
to vdd the mirrors are off anyway, and the nodes between a switch and its mirror had no defined
level in sleep. The enable driver mul_drv_en is still sized for 0.5 pF, and en3 and en3b now
carry well under 0.1 pF each.
