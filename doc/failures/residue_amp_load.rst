Residue amplifier load
======================

The first amplifier held its outputs with PMOS current sources whose gates the CMFB drove,
and a floating resistor between the outputs set the differential load. The output resistance
of those PMOS devices sat across the outputs, so it set part of the gain. The gain bench
(``benches/gain.sp``, schematic, ladder_dac extracted) measured the overall gain over
r = -7.5..7.5 at the fine decision on that design:

.. list-table::
   :header-rows: 1

   * - point
     - lowest
     - highest
   * - tt
     - 3.893
     - 3.938
   * - slow_cold
     - 3.785
     - 3.874
   * - fast_hot
     - 3.713
     - 3.783
   * - ss, -40 C, 1.98 V
     - 3.905
     - 3.961
   * - ff, 125 C, 1.62 V
     - 3.127
     - 3.272

The window is 3.88 to 4.12. At ff, 125 C and 1.62 V the outputs reach 1.334 V at the range
end, which leaves 0.29 V across a load device.

Candidates rejected
-------------------

Each candidate was first run at ff, 125 C, 1.62 V in scratch decks with the bias cell, the
fifteen fine comparators in reset as load, and ideal sources on the inputs. Those scratch
decks ran through ``scripts/run_char.tcl``, which then started ngspice without the kit's
compatibility mode (``char_compatibility_mode.rst``), so their devices of more than one
finger were simulated at other widths. The choices below rest on the in-circuit gain bench
runs, which had the mode.

- Longer or wider PMOS loads. A DC sweep of one lvt PMOS at 400 uA gave an output resistance
  of only 1.5 to 5.4 kOhm at 0.29 V across it, for W from 100 to 800 um and L from 1 to 4 um.
  That is 0.5 to 1.5 R_L, so no single device can hold the gain within 1 %. A cascode needs
  about 0.25 V more than this supply leaves.
- Strip pull-ups carrying the pair's current to a common node fed by the CMFB. The drop across
  a pull-up must exceed the 0.234 V output swing, and A times I_D over G_m equals that drop.
  A gain of 4.8 within a drop of 0.35 V leaves I_D/G_m at 73 mV. The pair alone takes 60 to
  110 mV of that at constant gm, so the degeneration cannot linearise a current swing of two
  thirds of the bias. The constant-gm current also moves I_D R_u from 0.29 V (slow_cold) to
  0.55 V (fast_hot), which no fixed drop window of 0.33 to 0.42 V can hold.
- A lower output common mode. It eases the loads by at most 125 mV, which still leaves a
  single PMOS with a resistance of a few R_L. It also unbalances every fine preamplifier pair
  by that much, against a linear range of about 70 mV.
- Pull-ups to the supply through a passive common resistor, with the CMFB bleeding current
  at the cascode sources. This works, but the cascode current then scales with vdd - 1.1 V.
  The top resistor must be large for the bleed to stay on at ss, -40 C, 1.98 V, and small
  for the cascodes to stay on at the range end at 1.62 V. One unit left the output common
  mode 7 to 9.5 mV high at ss, -40 C, 1.98 V, and the gain 3 % lower at 1.62 V than at
  1.98 V. Two thirds of a unit let the bleed run dry at 1.98 V (output common mode 55 mV high).
- A PMOS in parallel with the top resistor, driven by the CMFB. Its gate follows the supply,
  so it conducts at 1.98 V as well and splits the current by device ratio, not by the drop.

Design taken
------------

The pair feeds the outputs through lvt cascodes whose gate comes from tap56 through an RC.
A PMOS bleed at each cascode source, driven by the CMFB, carries the part of the constant-gm
tail current that the pull-ups do not. The pull-ups are 2.17 units of strip from each output
to a common top node. A small regulator holds the top node 0.35 V above tap32 at every supply.
It compares one ninth of the top voltage, from a divider of 0.35 um strips, with the cascode
reference. The cascode current is then 0.35 V over R_P at every corner and supply. The
differential gain is R_P over R_S + 1/gm, and no current source sits on an output.

The first in-circuit runs of this structure, with the passive top resistor, gave 3.70 to 3.79
at fast_hot, with a capacitive share of 0.827 and an amplifier gain of 4.53. The pair's source
sat about 0.1 V above the edge of triode below the cascode in the scratch operating point.
Cutting the bias cell's R_X from ten units to eight lowers vcma by 0.052 V at slow_cold
and 0.108 V at fast_hot (operating point of the bias cell alone, with the kit's mode). The share then
rose to 0.837 and the amplifier gain to 4.70 at fast_hot. Seven units lowered slow_cold to
3.73, because the tails there lost their headroom.

Settling is not closed. The drawn amplifier's time constant is 1.93 ns at slow_cold,
1.74 ns at tt and 1.60 ns at fast_hot in a scratch AC run with the bias cell and the fifteen
fine comparators as load (the plan asks for 1.3 ns at slow_cold). Without the comparators
the same run gives 0.41 ns at tt, so about 415 of the 540 fF on each output are the
comparators' inputs, about 28 fF each. The gain rows, which read the output at the
fine decision, are met with it. The residue_settling item stays listed.
