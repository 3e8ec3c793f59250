Noise
=====

The stage adds two kinds of noise to a conversion. The first is continuous: the amplifier and
the switches that are closed in p2 make noise all through p2, and the next stage holds a sample
of it when its own sampling switches open at the end of p2. The second is sampled: each time a
switch opens on a floating node, the noise on that node freezes into charge, and that charge
reaches the residue in p2. The ``noise`` testbench finds both from ``.noise`` runs of the stage
frozen in one phase (``benches/p2_network.sp``), and refers everything to the input over the
stage gain of 2.

Sampled noise
-------------

Take the p half and an ideal amplifier. C1 sits between o1 and x1, C2 between x1 and gn, and
C1 = C2 = C = 500 fF. Three switch openings freeze charge:

#. As p1 falls, the boosted switch opens and o1 floats. It keeps q_o1 = C1 (V_o1 - V_x1).
#. As pd falls, the gp/gn reset opens and gn floats. It keeps q_gn = C2 (V_gn - V_x1).
#. As pdd falls, the DAC switch opens and x1 floats. Because o1 and gn float already, x1 keeps
   q_x1 = -q_o1 - q_gn + q_par, where q_par is the charge on everything else that x1 sees: the
   trim units, C1' and the wiring, C_x in total.

In p2 the amplifier holds gn at vcm and o1 drives outp, so

   outp = vcm + q_o1 / C1 - q_gn / C2 - q_par / C1

and each frozen charge reaches the output once. With resistive switches the voltage across a
capacitor between two closed switches has a variance of kT/C, so q_o1/C1 and q_gn/C2 each carry
kT/C. The DAC switch leaves kT/C_x on x1, which is a charge variance of kT C_x. The n half is
alike and independent, and the input sees the output difference over a gain of 2, so the sampled
noise at the input is

   v_in^2 = kT/C + kT C_x / (2 C^2)

which is about 91 uVrms at 27 C, not the 2kT/C (129 uVrms) that the first estimate took.

The testbench measures the three terms directly instead of trusting the ideal case. For each
opening it sets the phase sources to the phase just before it and integrates, from 10 kHz to
100 GHz, the noise of the frozen voltage referred to the input: (V_C1 - V_C3)/2 in p1 and
(V_C2 - V_C4)/2 with pd and pdd high. For the DAC release it reads the noise of (V_x1 - V_x3)/2
with pd low and pdd high, takes C_x = kT/Var(V_x1) and adds kT C_x / (2 C^2). The capacitance on
gn beside C2 (wiring and the amplifier's gates) is left out of the second term.

Results
-------

From the ``noise`` testbench at typical (schematic, ``signoff sim signoff/basim.toml noise
--corner tt``):

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - At the input
   * - C1 and C3 as p1 falls
     - ``c1_uvrms``
     - 61.9 uVrms
   * - C2 and C4 as pd falls
     - ``c2_uvrms``
     - 75.8 uVrms
   * - x1 and x3 as pdd falls
     - ``release_uvrms``
     - 27.6 uVrms
   * - sampled noise, the three above
     - ``sampled_uvrms``
     - 101.7 uVrms
   * - amplifier, held by the next stage
     - ``amp_uvrms``
     - 95.6 uVrms
   * - stage switches and every 1/f source, held by the next stage
     - ``switch_uvrms``
     - 41.5 uVrms
   * - the next stage's own switches
     - ``next_uvrms``
     - 39.1 uVrms
   * - total
     - ``in_uvrms``
     - 150.7 uVrms

The first term is within 4 % of kT/2C (64.3 uVrms). The second is 18 % above it, because the
MOS switches' gate-induced noise and the amplifier's input devices add to the channel noise. The
DAC release adds 28 uVrms, so the sampled noise comes to 102 uVrms, between kT/C and 2kT/C.

The continuous parts are measured across the next stage's sampling capacitors (the stage's own
sampler at half size, ``benches/next_stage.sp``), as half the difference of its two capacitor
voltages, integrated to 100 GHz. The amplifier and next-stage parts sum every thermal source of
those devices. ngspice names the two 1/f sources of a device alike, so 1/f noise cannot be read
per device and stays in the stage-switch part. The total includes the next stage's own switch
noise, which is conservative.

At slow the total is 125 uVrms and at fast (85 C) 181 uVrms, from the same testbench run at
those corners.

The differential output noise from 10 kHz to 1 GHz (``out_1ghz_uvrms``) is 268 uVrms. Its row,
``output_noise_1ghz``, takes the budget of the 200 uVrms input row: with 102 uVrms of sampled
noise, 172 uVrms is left for the continuous parts, which is 344 uVrms at the outputs, taken
as 340 uVrms.

On the extracted core the clean-clone sign-off run reads, at typical, 102.3 uVrms from the
amplifier, 40.9 uVrms from the stage switches, 38.9 uVrms from the next stage's switches and
102.8 uVrms of sampled noise (C1 60.4, C2 73.8, DAC release 38.3), 155.6 uVrms in total, with
269 uVrms at the outputs to 1 GHz. The DAC release grows with the extracted wiring on x1 and x3.
