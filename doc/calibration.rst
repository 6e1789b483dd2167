.. ==============================================================================
.. calibration.rst           Calibration sequence and its wait
.. ==============================================================================

Calibration
===========

At power-up the calibration FSM trims the input offset of the first
integrator before the input is released. Once ``en`` is asserted and the
bias has started, ``cal`` is asserted. It shorts the modulator side of
both coupling capacitors Cc (``xin_p``, ``xin_n``) to VCMI through
``xmcal_p`` and ``xmcal_n``, which also precharges Cc, and holds Cs1 and Cr
idle. The FSM then waits a fixed number of clocks, searches the 6-bit trim
from the most significant bit with one sinc-squared count of 1024 clocks a
bit, and runs a seventh count at the final code. It then releases ``cal``
and the input, and raises ``done`` 1024 clocks later, once the coupling node
has settled from the release.

1. Sequence
-----------

The steps of the sequence are listed in the following table, at the 6.4 MHz
clock (156.25 ns).

==========================  ======  =========
Step                        Clocks  Time (us)
==========================  ======  =========
Bias start-up                       under 1
Wait with ``cal`` asserted  1024    160
Search, six counts          6144    960
Count at the final code     1024    160
Release, wait, ``done``     1024    160
==========================  ======  =========

Both waits of the FSM are 1024 clocks.

2. Wait before the search
-------------------------

While ``cal`` is asserted VCMI carries both coupling capacitors, 142.6 pF
in all, and the charge that brings ``xin`` to VCMI flows through the reference
ladder. The search reads the sign of a count, so VCMI must have settled to
within 0.1 mV of its final level when the first count starts. The ladder
draws 2 uA, which puts 75 kOhm behind VCMI at tt, and the precharge then
relaxes with about 12.5 us at ss_cold (from the errors at 512 and 1024
clocks below).

The worst start is ``xin`` at VDD, because the precharge moves the most
charge from there and the cal switch passes it slowly. VCMI, the switch's
source, rises until the switch runs out of gate drive, and the ladder drains
Cc at about that level before the exponential tail begins. A start at 0 V moves
less charge through a switch that is fully on, and leaves -0.48 mV after 512
clocks and -0.001 mV after 1024 (refgen bench at ss_cold with ``xin_start``
set to 0).

The refgen bench carries Cc, the cal switches and the pseudo-resistors as in
the first integrator core, with the LNA side held at 0.6 V through 1 kOhm,
and the switched loads of the DAC, trim and CMFB running from the start of
the wait. It reads each tap at the end of the wait against its level 256
clocks later, at the same point of the clock. The figures are listed in the
following table for a start at VDD.

=======  ==========  ===============  ================  ================  =================
Corner   VCMI peak   VCMI error at    VCMI error at     VCMD error at     VTP - VTN error
         (V)         512 clocks (mV)  1024 clocks (mV)  1024 clocks (mV)  at 1024 (mV)
=======  ==========  ===============  ================  ================  =================
tt       0.660       0.165            0.0003            -0.0003           0.0000
ss_cold  0.514       5.29             0.0086            0.0029            -0.0011
ss_hot   0.546       1.21             0.0008            0.0003            -0.0001
ff_hot   0.802       0.0012           0.0002            -0.0006           -0.0001
=======  ==========  ===============  ================  ================  =================

At ss_cold the 1024-clock wait ends with VCMI 8.6 uV from its final level,
against 0.1 mV, and a 512-clock wait would leave 5.3 mV. With reltol
tightened from 1e-3 to 1e-4 the same run gives 9.1 uV. A ladder of 1 uA, with
150 kOhm behind VCMI, leaves 77 mV after 512 clocks and 2.4 mV after 1024
(refgen bench at ss_cold with that ladder) and would need a wait of 2048
clocks, which leaves only 59 us of the 1.5 ms. The second microampere costs
0.8 uW from the references.

The table comes from the bench with its step held to 2 ns. The bench now
steps at up to 10 ns (simulation cost note, section 4), and reads 8.5 uV at
ss_cold after 1024 clocks and 5.19 mV after 512 (``signoff sim
signoff/honsa.toml refgen``, 2026-12-21).

The table and that figure were read with the first plan's Cc of 62.5 pF.
The drawn core's Cc of 71.3 pF (design failures, section 21) moves more
charge through the ladder, and the bench reads 0.039 mV at ss_cold after
1024 clocks, against 0.1 mV (``signoff run signoff/honsa.toml``,
2026-12-22).

3. Wait after release
---------------------

The calibration short stores the input's instantaneous value on Cc. A tone
present at the release therefore leaves up to 0.4 V of differential error at
the coupling node, which decays with the high-pass time constant of 19.5 us.
After 1024 clocks (160 us, 8.2 time constants) 0.1 mV is left, so ``done``
rises only then, and the residual offset is read from ``done`` onward with a
tone applied.

4. Enable to done
-----------------

Enable to ``done`` is the bias start-up plus 1024 + 7168 + 1024 = 9216
clocks, that is 1440.0 us plus the start-up. The bias settles within
0.52 us at tt and 0.58 us at ss_hot (startup bench), so ``done`` rises
1440.6 us after ``en``, 59 us inside the specification's 1.5 ms. Even the
40 us that the start-up row allows would give 1480.0 us.
