Input match
===========

The LNA input is an inductively degenerated cascode. Seen from the gate coil,
the device with its source coil Ls looks like a series R, L, C whose real part
is gm*Ls/Cgs = wT*Ls. With Q = 5 coils the gate coil's own loss is large, so
it is counted as part of the 50 ohm instead of being treated as a parasitic.
The real part at resonance is

    Rin = wT*Ls + w0*Lg/5 + w0*Ls/5 + Rg

and the resonance condition is w0^2 * (Lg + Ls) * (Cgs + Cex) = 1, where Cex is
the MIM from gate to source inside kotrx_lna. Cex lowers the effective wT so
that wT*Ls lands where the coil losses leave room for it.

Numbers at 2.44 GHz
-------------------

Here w0 = 2*pi*2.44 GHz = 1.533e10 rad/s. The device values are from the
operating point of kotrx_lna at the typical corner, with the balun attached
(``scripts/blockrun benches/blocks/lna_s11.sp tt``, schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - M1 (nfet_01v8, 120/0.15, 60 fingers)
     - 1.96 mA, gm = 23.2 mS, Cgs = 87 fF
   * - Cex
     - 686 fF, so Cgs + Cex = 773 fF
   * - Effective wT = gm/(Cgs + Cex)
     - 3.0e10 rad/s
   * - wT*Ls with Ls = 1.0 nH
     - 30 ohm
   * - w0*Lg/5 with Lg = 5.4 nH
     - 16.6 ohm
   * - w0*Ls/5
     - 3.1 ohm
   * - Rg, gate resistance of 2 um fingers contacted at both ends
     - about 1 ohm (estimate, the model has none)
   * - Sum
     - 50.7 ohm

The coils alone give w0^2*(Lg + Ls)*(Cgs + Cex) = 1.16. The 5 pF DC block Cdc
adds -13 ohm of reactance, worth -0.85 nH, which brings the product to 1.01.
The coil values live in ``spice/kotrx_match.spice`` and are shared by the
analog top and the stability bench.

Results
-------

These are the figures of the first cut, on the schematic with estimated wire
loads, with Cex at 18.52 um and the tank MIM at 16.09 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Run
   * - s11_max_db, 2.402 to 2.480 GHz
     - -18.2 dB
     - ``signoff sim signoff/kotrx.toml s11 --corner tt``, schematic
   * - mu_min, 0.1 to 10 GHz
     - 1.26
     - ``signoff sim signoff/kotrx.toml stability --corner tt``, schematic

After extraction
----------------

The drawn LNA adds 41 fF from gate to source and 24 fF from gate to ground,
which lowers the effective wT and detunes the input. S11 at ss_cold went from
-12.2 to -10.1 dB with the first-cut Cex. Cex is now 17.2 um a side, found by a
sweep on the extracted LNA, and the tank MIM is 8.8 um for an 8 nH Ld. With the
extracted LNA, balun and mixer, S11 is -17.6 dB at tt and -12.1 dB at ss_cold,
and mu_min is 1.064 at ff_hot (``signoff run signoff/kotrx.toml`` on commit
cc87827). The table above still holds for the method, and the device values
quoted in it are those of the first cut.
