Design review, round 2
======================

Four cases from a second review of the plan (the Errflf architecture, sections 4.3 to 6).
Each was found by reading the plan and the specification. Case 1 was simulated on the one
block that exists, the integrator OTA; cases 2 to 4 have not been simulated: where this
page gives a number for them, it comes from the case itself or from a short numpy
calculation. Each case stands in the pending list under ``errflf:review2-caseN`` until the
part that carries it is built and its run is recorded here.

.. contents::
   :local:

Case 1: the cut-off falls when IN is away from mid-supply
---------------------------------------------------------

**Case.** The architecture (section 4.3, Input) allows IN anywhere in 0.9 V +/- 0.1 V, with
VCM at 0.9 V. At DC, LP follows IN, while V1 to V3 sit at VCM. So OTA_in (input IN) and
OTA_0 (input V0 = LP) each hold the full 100 mV offset across their input pair, and the
other OTAs hold none. A pair biased for gm/ID = 16 (section 4.4) steers most of its tail at
100 mV, and its incremental gm drops; the case puts it at about 0.68 of nominal.

**Does it hold for the plan?** By reasoning, yes. With OTA_in and OTA_0 both at k times the
nominal gm, the third-order transfer function becomes k / (s^3 + 2s^2 + 2s + k). The DC gain
stays at 0 dB, but the -3.01 dB point solves w^6 + 4(1 - k) w^2 - k^2 = 0, which gives
w = 0.577 for k = 0.68 (numpy root): 0.55 MHz for the 0.95 MHz design centre. The benches
planned at mid-supply would not see it, and a trim searched at IN = 0.9 V would not correct
it. How far gm really drops depends on the pair's linear range, which only a simulation of
the built OTA shows.

**Simulation.** The shortest run that shows it is the OTA alone: its gm into a held output
with IN at VCM and at VCM +/- 100 mV (the op benches print ``gm_up_rel`` and
``gm_down_rel``, gm at the offset over gm at VCM). On ota_do, which is the plain
symmetrical OTA of the plan (gm/ID of the pair about 14), ``signoff sim
signoff/cells.toml op_do --corner tt`` gives 0.705 and 0.674 at 27 C and 0.622 and 0.583 at
-40 C: the case holds, and by the formula above the cut-off would fall to about 0.6 of
nominal. The fix is in the circuit: ota_se, the single-output OTA that serves as OTA_in and
OTA_0, now has a split tail with res_xhigh_po between the sources (errflf.sizing.ota gives
the sizes and the arithmetic). On its extracted layout, ``signoff run signoff/cells.toml``
holds its gm at 100 mV of offset at 0.95 or more of its value at VCM over tt,
ss_rhigh_chigh and ff_rlow_clow at -40, 27 and 85 C (rows ``se_gm_up`` and
``se_gm_down``, which stay in the cells configuration). The price is current: about
12 uA per ota_se against 5 uA undegenerated. What is still open is the filter-level run:
flf3's ac and startup benches at IN = 0.8, 0.9 and 1.0 V, which need flf3.

**Rule for the flf3 issue (and the sizing it uses).** OTA_in and OTA_0 are linearised alike
(both are ota_se), so that their gm holds at 100 mV of input offset; alike, because their
large-signal curves cancel at DC only when they match, which is what keeps LP equal to IN.
The other OTAs (ota_do) may stay as sized. The ac and startup benches run at IN = 0.8, 0.9
and 1.0 V and report the worst of the three. The sizing issue may win back ota_se's current
by scaling every current into the HP node by one factor (OTA_in, OTA_0, the integrators'
second outputs and the HP load), which leaves the response unchanged.

Case 2: no path brings a die's trim code into the channel
---------------------------------------------------------

**Case.** Section 4.3 has the sequencer hold TRIM[4:0], but section 6 gives the sequencer
only a clock and count parameters, so the natural RTL drives one constant code on every
die. On a die with R and C high, f0 is then about 0.95 x 0.77 = 0.73 MHz at 27 C and lower
at -40 C, below the 0.7 MHz minimum. The flf3 bench drives TRIM directly with a searched
code, and the channel rows check only the strobe and the decision, so both would pass.
Because the sequencer powers the filter down after each strobe, nobody could hold it on to
find the code at 27 C either.

**Does it hold for the plan?** Yes, by reading: nothing in sections 4.3, 4.5 or 6 carries a
code from outside into the sequencer, and no mode keeps the filter on.

**Rule for the sequencer and comparator issue.** The sequencer takes a loadable TRIM input,
holds the loaded code on TRIM[4:0] while the channel runs, and has a calibration mode that
keeps EN_BIAS and EN_FILT high with LP observable at the LP port. The channel bench loads
each corner's searched code through that input, never by driving flf3's TRIM directly.

Case 3: the start-up bench can pass without the filter settling
---------------------------------------------------------------

**Case.** The plan sets no IN level for the startup bench. At IN = 0.9 V the precharge
already leaves every cap node, LP included, at its final value, and 1 % of 0.9 V is a 9 mV
band, so t_enable reads about the precharge window and the 2.2 us of filter settling in the
budget is never exercised. The sequencer's counts come from this figure. At IN = 1.0 V with
the threshold at 0.98 V, LP has to climb 100 mV from VCM and may still be under the
threshold at the strobe. A channel bench with its threshold at 0.9 V and inputs 20 mV either
side starts LP only 20 mV from its final value and hides this.

**Does it hold for the plan?** Yes, by reasoning: with IN at VCM, every node's final DC
value is its precharge value, so the bench measures only the enable transients.

**Rule for the flf3 issue (startup bench) and the sequencer and comparator issue (channel
bench).** Both benches run at IN = 0.8 and 1.0 V besides 0.9 V, the channel threshold 20 mV
nearer VCM than the input, and report the worst. The settling band is 1 % of the step from
VCM, which is narrower than 1 % of the final value and so no easier than the t_enable row.
The sequencer's counts come from that worst figure.

Case 4: with an inverter output stage the decision is lost when the burst ends
------------------------------------------------------------------------------

**Case.** Section 6 allows an SR or an inverter output stage on the StrongARM latch. With
inverters, the decision lasts only while STROBE is high: when the burst ends and STROBE
falls, the latch precharges and both outputs go to the same level. The sequencer has no
input that captures the result, so a host reading the channel between bursts finds no
decision. The decision row reads the outputs at the strobe, so both versions pass it.

**Does it hold for the plan?** Yes, by reading: nothing in sections 4.3 or 6 stores the
decision past the strobe.

**Rule for the sequencer and comparator issue.** The comparator has the SR output stage,
kept on VDD through power-down, so it holds its decision until the next strobe. The
channel bench reads the outputs again after power-down, before the next burst, and
requires the decision read at the strobe.
