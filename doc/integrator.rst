First integrator datasheet (draft)
==================================

The first integrator of the modulator is an active-RC inverting integrator around the OTA of
``doc/ota.rst``. Each side has an input resistor from its input pin to the virtual ground and a
feedback capacitor from the virtual ground to the output of the same side. The OTA's inputs are
crossed (``VGP`` drives its ``INN`` pin), so that each capacitor closes a negative loop, and the
differential response is H(jw) = -1 / (jw R C). The capacitor is a fixed MIM part in parallel
with a 4-bit binary trim bank, whose PMOS switches sit on the virtual-ground side. The netlist
``cells/integrator.spice`` is written by ``python3 cells/netlist.py`` from
``sizing/integrator.json``. Every figure below is from the schematic, because the layout is not
drawn yet.

Pins
----

======================== ========= ===================================================================
pin                      direction description
======================== ========= ===================================================================
``VDD``, ``VSS``         supply    1.5 V and ground; also the clamp supplies of the OTA
``VCM``                  input     common-mode reference, 1.0 V
``IBIAS``                input     10 uA into the pin
``INP``, ``INN``         input     signal inputs, through the input resistors; common mode ``VCM``
``VGP``, ``VGN``         analog    virtual grounds, for the feedback DAC of the next release
``OUTP``, ``OUTN``       output    ``OUTP`` integrates ``INP`` inverted
``TRIMB0`` to ``TRIMB3`` input     trim code, active low (0 V adds the bit's capacitance, ``VDD`` removes it)
======================== ========= ===================================================================

Elements
--------

Values read at tt with a probe deck at commit ``12fad0a``.

============================== ============================================================ ==================
element                        geometry                                                     value at tt
============================== ============================================================ ==================
input resistor, each side      4 rppd units in series, 2 x 29.95 um each                    15.62 kOhm
fixed capacitor, each side     cmim, 22.9 um square                                         0.790 pF
trim unit                      cmim, 4.57 um square                                         32.06 fF
trim bit k (k = 0 to 3)        2^k trim units and a PMOS switch 2^k um wide, L = 0.13 um
capacitance range              code 0 to 15                                                 0.790 to 1.271 pF
============================== ============================================================ ==================

At mid code (7) the capacitance is 1.01 pF and the unity-gain frequency 1 / (2 pi R C) is
10.0 MHz, against 10.19 MHz with the nominal 15.625 kOhm and 1 pF. With fs = 128 MHz this is
1 / (R C fs) = 0.5.

The rppd sheet resistance and the MIM density move R C by up to 23 % over the corners. The
trim covers 0.790 pF to 1.271 pF in steps of 32 fF (3.2 % at 1 pF). ``integ_ac`` picks the code
as the modulator's RC calibration would: it measures a replica rppd unit and a replica trim unit
at the corner, takes R as four units and C as 24.65 units plus the code (24.65 is the ratio of the fixed
capacitor to a trim unit at tt, and 24.60 to 24.69 over the corners), and applies the code whose R C lies
nearest to 15.625 ns. The deck chooses the code itself and sweeps that code alone, and
``post_integ.py`` makes the same choice from the replica figures and refuses a run whose code
differs. A target more than half a step outside the range fails the run. The OTA's own gain error
is not calibrated.

Error budget
------------

With the OTA's gain A(s) = A0 / (1 + s A0 / wt), the response is the ideal one divided by 1 + e,
where e = 1/A0 + s/wt + 1/(s R C A0) + 1/(wt R C) plus the R C error left by the trim. The row's
figure is the largest ``|e / (1 + e)|`` from 100 kHz to 2 MHz. The check of ``post_integ.py`` against
this formula (A0 = 562, UGF = 165 MHz, 17.75 % at 100 kHz) is one of its tests.

========================================== ============================ ===========================
term at ss 125 C                           plan                         schematic, commit ``12fad0a``
========================================== ============================ ===========================
finite unity-gain frequency                6.0 % (UGF 170 MHz)          6.6 % (UGF 153 MHz, unloaded)
finite gain at 100 kHz                     5.1 % (66 dB loaded)         not measured with the load
trim residual, at most half a step         1.6 %                        1.2 % (R C 15.81 ns, code 1)
figure                                     8.5 % at 100 kHz             8.93 % at 2 MHz
========================================== ============================ ===========================

At ff 125 C the figure is 11.0 %, with the worst point at 100 kHz. The OTA's gain there is only
65 dB without a load (``doc/ota.rst``), because its first-stage output sits at 0.23 V and the
sink cascode leaves saturation, and the 5.1 kOhm load lowers it further.

Overload
--------

``integ_step`` applies a differential step of 1 V, twice the full-scale peak, from 1 us to 2 us,
and the outputs saturate within 50 ns (read with a probe deck). A weak servo (1 % of the differential output, through a
1 MHz pole) then brings the outputs back, and the bench prints its figures only when the outputs
end within 10 mV of where they started.

The largest VCE is set by the clamps. At ss -40 C it occurs 60 ns after the release: the
off-side collector is held by the high clamp at 1.337 V, 67 mV above the string's top node
(``VCM`` + 0.27 V), and the emitters sit one VBE (0.783 V) under the conducting base at 1.021 V,
at 0.238 V. The hand figure 1.337 - 0.238 = 1.099 V equals the bench's ``vce_max_v`` of 1.0993 V
(node voltages read with a probe deck at commit ``12fad0a``).

Specification on the schematic
------------------------------

Every integrator row on the schematic, from ``signoff run signoff/integrator.toml`` at commit
``dba522c`` (spec group 217 s on 8 cores, per-corner figures from
``build/signoff/integrator/spec/values.csv`` and the runs' logs), on the OTA point of the second
sizing round's attempt 3. The run ends SIGNOFF OPEN, because no layout is drawn. The tail's VDS is
printed for the record.

======================================== ======= ======= ======= ======= ======= ======= =======
row                                      tt      ss 125  ss -40  ff 125  ff -40  sf      fs     
======================================== ======= ======= ======= ======= ======= ======= =======
response error (%), max 10               6.88    9.30    4.90    5.05    3.71    6.88    6.88   
trim code                                7       1       1       13      14      7       7      
R C at the code (ns)                     15.85   15.81   15.35   15.63   15.59   15.85   15.85  
response error, VCM 0.95 V (%), max 10   6.88    9.25    4.92    5.03    3.72    6.89    6.88   
response error, VCM 1.05 V (%), max 10   6.89    9.50    4.89    5.16    3.70    6.89    6.90   
VCE (V), max 1.4                         0.972   0.932   1.093   0.860   0.942   0.986   0.952  
VCE at 1.65 V (V), stretch max 1.4       1.053   1.001   1.133   0.921   1.028   1.055   1.047  
virtual ground, 1.5 V (V), min 0.90      0.940   0.929   0.945   0.920   0.943   0.940   0.940  
virtual ground, 1.65 V (V), min 0.90     0.956   0.944   0.968   0.935   0.960   0.956   0.957  
tail VDS at 1.5 V, lowest (V)            0.313   0.438   0.221   0.454   0.227   0.313   0.313  
======================================== ======= ======= ======= ======= ======= ======= =======

On the drawn sizes (``doc/ota.rst``, Drawn sizes) the same rows, from ``signoff run`` of
``signoff/integrator.toml`` with no layout on the tree of commit ``8c2131b`` (spec group 261 s on
8 cores). The integrator rows still run on the OTA's schematic inside the integrator's, because
the integrator has no layout yet (issue 18):

======================================== ======= ======= ======= ======= ======= ======= =======
row                                      tt      ss 125  ss -40  ff 125  ff -40  sf      fs
======================================== ======= ======= ======= ======= ======= ======= =======
response error (%), max 10               6.52    8.93    4.36    4.85    3.40    6.51    6.54
response error, VCM 0.95 V (%), max 10   6.52    8.86    4.37    4.81    3.40    6.51    6.53
response error, VCM 1.05 V (%), max 10   6.55    9.23    4.36    5.00    3.40    6.53    6.58
VCE (V), max 1.4                         0.992   0.937   1.101   0.871   0.967   1.003   0.978
VCE at 1.65 V (V), stretch max 1.4       1.057   1.001   1.128   0.926   1.040   1.055   1.054
virtual ground, 1.5 V (V), min 0.90      0.938   0.927   0.944   0.917   0.942   0.937   0.938
virtual ground, 1.65 V (V), min 0.90     0.950   0.939   0.959   0.931   0.953   0.950   0.951
======================================== ======= ======= ======= ======= ======= ======= =======

The error falls because the drawn tail reference gives the OTA more bandwidth; the same change
costs the OTA its phase margin at the ff corners. The extracted OTA, whose common-mode loop
oscillates at the ff corners in unity-gain feedback (``doc/ota.rst``), has not been run inside
the integrator.

Known misses
------------

Every row is met on the schematic. The misses below are against the sizing's own constraints.

* The response error at ss 125 C is 9.30 % (9.50 % with ``VCM`` at 1.05 V), inside the row's
  10 % but over the sizing's 9 % constraint. The error is worst at 2 MHz, where it follows the
  loop's bandwidth, and three attempts of the sizing study found no point under 9 % that kept
  the OTA's phase margin at 55 deg (``doc/sizing.rst``). The layout's wiring must add less than
  the 0.50 % left to the row with ``VCM`` at 1.05 V.
* ``integ_step`` reads the VCE and the tail's VDS at nodes inside the OTA (``xdut.xota.fp``,
  ``xdut.xota.fn``, ``xdut.xota.e``), which the extracted netlist must keep by name. Its node
  sets name further internal nodes, as the OTA benches do.

The hand design of commit ``12fad0a`` missed the response error at ff 125 C (11.0 %, and 10.7 %
and 11.4 % with ``VCM`` moved) and the virtual ground in overload at five corners at 1.5 V
(0.888 V to 0.892 V).
