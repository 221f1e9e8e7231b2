Crossings
=========

The sign-off corners are tt, ss at 1.71 V and -40 C, ss at 1.71 V and 85 C, and ff at 1.89 V and 85 C,
each with the back end (res and cap) that makes it worst. CI does not run the crossings between them,
because they would double its time. ``make crossings`` runs the shortest bench of each block and the whole
converter once at seven of them and writes the table below, and a part is claimed to meet only those seven.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Back end
   * - ff_lowv_hot
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ss_lowrc
     - ss
     - 1.71 V
     - 85 C
     - low res and cap
   * - ff_highrc
     - ff
     - 1.89 V
     - 85 C
     - high res and cap
   * - sf
     - sf
     - 1.80 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.80 V
     - 27 C
     - typical
   * - vcm_low, vcm_high
     - tt
     - 1.80 V
     - 27 C
     - typical, input common mode 0.65 and 0.85 V

The corners are defined in ``tools/crossings/crossings.toml``, which takes the cells, benches and layout
keys of ``signoff/tresar.toml`` as they are. The comparator and the sampling switches are therefore
simulated from their extracted netlists here too, and the DAC, its drivers and the bias block from their
schematics. Mismatch is left out (``--samples 0``). A row missed at a crossing is either mended and kept, or
listed in ``signoff/pending``.

Every row held at every crossing in the last run. The tightest figures are the switch stress at ff with high
res and cap (1.938 V against 1.95 V), as at ff_hot, and the switch on-resistance at ss with low res and cap
(98.3 ohm against 100 ohm). That is above the 93.3 ohm of ss_hot, because the low MIM capacitance of that
back end shrinks the boost capacitor against the switch's gate capacitance and with it the gate drive.

Both common-mode crossings convert the six levels within 0.83 LSB and the start-up level within 1.17 LSB,
as the bench's 0.75 V does at tt.

Results
-------

The common-mode crossings were run on the present design (the package model, the feedthrough dummies and the
reworked comparator), the whole converter only:

.. include:: crossings_vcm_results.rst

The five crossings below come from the last full ``make crossings`` run, made before the package model, the
feedthrough dummies and the comparator rework went in. They have not been run again on the present design.

.. include:: crossings_results.rst
