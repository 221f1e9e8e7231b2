Design notes
============

Failures met while designing the blocks, each with its cause and fix. Figures come from the schematic
bench ``bootstrap`` (benches/bootstrap.sp) run by ``signoff sim`` at the corner named.

Bootstrap switch
----------------

Delay chain undershoot
   A sampleb delay built from L = 1 um inverters dipped 0.3 to 0.5 V below ground when sampleb
   switched, because the long devices' channel charge was dumped onto a lightly loaded node. That put
   2.2 to 2.4 V drain to source on the delay inverter at ff_hot. The delay is now a minimum inverter,
   a high-resistance poly resistor and a small MIM capacitor, and the undershoot is gone.

Bottom plate released too early at turn-on
   With the boost bottom plate released at the same edge as the gate was connected, charge sharing
   onto the gate pulled the bottom plate to -0.5 V and put 2.4 V gate to source on the device that
   ties n1 to it. The bottom plate switch (M2) is now held on for a short RC delay after sample rises
   and is released by a NAND of sample and its delayed copy, so it still turns on at once when sample
   falls.

Gate stuck half way after turn-off
   With a weak discharge device the gate settled at 0.78 V in hold: M3 and M5 stayed on and fought the
   discharge path, so the switch never opened for low inputs. A PMOS (M10) now pulls n1 to avdd while
   sample is low, which turns M3 off.

Discharge cascode overstress (drain to source)
   With the gate at vin + boost, the discharge cascode M7 sees vin + Vt from drain to source once the
   lower device pulls its source down. That is 2.0 to 2.3 V on a 1.8 V device at ff_hot and ss_cold.
   Sizing the lower device weaker or the cascode in lvt only moved it between 1.95 and 2.1 V. M7 is
   now a 5 V device (nfet_g5v0d10v5), and the stress figure is printed separately for core and
   thick-oxide devices. Still open: the core-device figure at ff_hot is 2.00 V (M5 gate to source at
   turn-off), above the 1.95 V rule.
