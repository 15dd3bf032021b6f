Bias current followed the supply at ff, 125 C, 1.62 V
====================================================

Seen in ``benches/bias.sp`` (schematic, ``signoff sim ... bias --corner fast_hot --at vdd=1.62``).

On the 100 us ramp the copy current was still 1.5 % below its final value when the supply
reached 90 %, so start-up read 3.43 us. A supply sweep showed the PMOS cascode of the core
branch in triode (Vds 0.20 V against a Vdsat of 0.25 V), the mirror devices at the edge of
saturation (Vdsat 0.37 V), and the NMOS cascode gated from vcma in triode, because vcma
rose with the supply through its own cascode, which had left saturation too.

The PMOS mirrors are now W/L 48 and the cascodes W/L 128, R_C is 7 units, the NMOS cascode
takes its gate from an R_X tap, and the vcma branch has no cascode. The same ramp settles
before the supply reaches 90 %, and the worst case is 0.28 us (held zero-current copy).
