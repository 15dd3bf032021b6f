Precharge gate above 300 Ohm at 0.90 V
======================================

Seen in ``make switch-ron`` (``benches/char/switch_ron.sp``, schematic devices, ss, 1.62 V, -40 C).

With W = 45 um per device, the lvt precharge gate measured 307.6 Ohm at 0.90 V, over the
300 Ohm budget. Both devices are weakest there: the NMOS has little overdrive and the
PMOS, with its body on its source, is barely on.

Fix: W = 50 um for both devices, which gives 276.8 Ohm at 0.90 V and 110.6 Ohm at 1.35 V.
The lag replica for the coarse flash was scaled to 12.5 um with it.
