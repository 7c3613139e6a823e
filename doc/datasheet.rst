COURT channel datasheet
=======================

COURT is one front-end channel of a timing pixel for LGAD sensors, on IHP SG13G2 with sg13_lv
MOS at 1.2 V. A hit on the sensor bump becomes one pulse on ``out``. Its rising edge is the time
of arrival (TOA) and its width is the time over threshold (TOT). A TDC in the pixel, outside
this block, stamps both edges, and the TOT corrects the walk of the TOA in software.

Design and operation
--------------------

The sensor pulls electrons out of ``in``. A cascoded common-source preamplifier with 20 kOhm
and 27 fF in feedback turns the charge into a positive pulse, about 48 mV at 10 fC on a 3 pF
sensor, peaking 2 ns after the hit starts. A 3 pF capacitor couples the pulse to ``sig``,
which rests on the DAC's centre level ``vmid`` through 4.8 MOhm. The threshold ``thr`` is the
output of an 8-bit resistor-string DAC with steps of about 1 mV (vdd/1200), filtered by the
same 4.8 MOhm and 3 pF, so a supply move reaches ``sig`` and ``thr`` alike. The
discriminator amplifies ``sig - thr`` about five times in an NMOS gain stage and decides in a
comparator whose hysteresis is set by ``hyst[1:0]``. ``out`` drives one kit inverter.

In normal use the DAC code is set a few steps above the baseline, so the channel fires on
charges down to 6 fC. The hysteresis code is the largest whose hysteresis stays within three
noise sigmas, which keeps ``out`` from chattering on the slow tail of a hit without lifting
the release level past the baseline. The section on setting the threshold gives the procedure.

Charge can also be injected for calibration: with ``inj_en`` high, a rising edge on ``inj``
pulls the bottom plate of a 50 fF capacitor from ``vinj`` to ground and injects
``50 fF x vinj`` (10 fC at 0.2 V). The plate returns to ``vinj`` over 55 to 135 ns, slowly
enough that the return gives no edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - port
     - direction
     - level
     - function
   * - in
     - input
     - about 0.5 V, DC from the preamplifier
     - sensor bump; electrons are drawn out of it, up to 100 fC a hit
   * - out
     - output
     - CMOS, 0 to vdd
     - high while ``sig`` is above the threshold; rising edge TOA, width TOT; sized for one
       kit inverter and 20 fF
   * - d0 to d7
     - input
     - CMOS, 0 to vdd
     - threshold code, d7 the MSB; code 128 is the baseline
   * - hyst0, hyst1
     - input
     - CMOS, 0 to vdd
     - hysteresis code 0 to 3
   * - inj
     - input
     - CMOS, 0 to vdd, edge under 0.2 ns
     - injection strobe; charge is injected on the rising edge
   * - inj_en
     - input
     - CMOS, 0 to vdd
     - injection enable; low keeps the injection plate at ``vinj``
   * - vinj
     - input
     - analog, 0.2 V for 10 fC
     - injection level; charge is 50 fF times ``vinj``. Only 0.2 V has been simulated
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - analog supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - value
     - note
   * - supply
     - 1.14 to 1.26 V
     - corners at 1.14 V (ss) and 1.26 V (ff)
   * - temperature
     - -30 to +50 C
     -
   * - sensor capacitance
     - 3 pF
     - 6 pF is characterised as a stretch case
   * - supply current
     - 1.07 mA (1.28 mW at 1.2 V)
     - tt, idle, from a transient
   * - charge range
     - 6 to 100 fC
     - 6 fC fires at the operating threshold at every corner

RESULTS_AND_PROCEDURE
