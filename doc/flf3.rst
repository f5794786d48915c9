flf3 on the schematic
=====================

1. Design
---------

flf3 is the third-order Butterworth low-pass filter of the channel in the multi-output
follow-the-leader-feedback structure, with LP, BP and HP taps. errflf.netlist.flf3
draws it from the graph that errflf.synthesis builds for specs/flf3.toml with every
current into the HP node times k. OTA_in and OTA_0 are ota_se, OTA_1 to OTA_3 are
ota_do, and mim_cc holds C0, C1 and C2, each behind a series resistor of the cell zeros
that joins it to LP, BP or the inner node v2. One bias cell
feeds every OTA from NBIAS, vcm gives the OTAs' reference input, and precharge drives
LP to IN and BP and v2 to half the supply before the filter runs. The OTAs are enabled
with the bias, so that they settle while the precharge holds the cap nodes. The HP node
has no capacitor. OTA_3's second output is its load.

Each series resistor puts a zero in its integrator near 2.2 f0. The zeros' lead cancels
most of the excess phase of the OTAs' mirrors and the HP node's pole. Without them the
loop was stable only while the integrators kept most of their gain, and a 0.2 V step of
IN drove them far enough to lock it into a limit cycle. Each resistor is a ladder on
TRIM[4:2] that falls with the code a little faster than the bias ladder, so that the
zero sits near 2.2 f0 at the top codes and near 1.95 f0 at the low codes, where the
low-passive corners trim and their smaller tails slew longer after a step.

The netlist cells/flf3.spice is generated. A test reads it back into a graph, each
OTA's input node, output nodes and signs and each capacitor's node and units, and
compares it with the synthesis graph.

2. Ports
--------

The ports are given in the table below, in subcircuit order.

==========  ================================================================
Port        Function
==========  ================================================================
VDD, VSS    1.8 V supply and ground
IN          signal input, 0.9 V +/- 0.1 V at DC
LP, BP, HP  the taps, V0, V1 and V3 of the graph
EN_BIAS     enables bias, vcm and the five OTAs, and with EN_FILT low opens the precharge
EN_FILT     ends the precharge and lets the filter run. Must be low when
            EN_BIAS rises. A start with EN_FILT high does not settle.
TRIM[4:0]   trim code of the bias resistor and of ota_se's Rs ladder
==========  ================================================================

3. Testbenches
--------------

3.1 Common parts
~~~~~~~~~~~~~~~~

Each testbench loads LP, BP and HP with the largest load that the target file states
for each tap, or is drawn for another load set: every tap unloaded, or one tap alone at
its largest load. The ac and step testbenches are drawn for every load set, and each
holds the code of a search with its own loads. In the sign-off the ac, supply, startup
and step testbenches also run with the kit's resistor tc at -40 and 85 C, and there each
step testbench runs at the found code and at the codes on either side of it, where a
production trim may land. Each finds its trim code first, at 27 C and IN = VCM, and then holds that code
at the run's own temperature. The search starts at the sizing's nominal code. Each step
simulates a code that no step has simulated before, strictly between the highest code
known to fall short of the trim centre and the lowest known to reach it. The trim centre
is centre_mhz of the target file, 0.96 MHz, lower than f0, so that the kit's resistor tc
leaves the cut-off inside its row at both -40 and 85 C. The search takes the
code where a line through 1/f meets the centre, since the trim resistor's segments make
the cut-off's reciprocal nearly linear in the code. The line runs through the two codes
around the centre once both are known, through the last two simulated codes before
that, and after the first step through the sizing's relative step of 1/f per code. The
search ends on two adjacent codes on either side of the centre, or at an end code, and
takes the nearer of the two on a log scale, the lower one on a tie. It prints
trim_code, search_f3db_mhz, search_lsb_mhz, the number of simulated codes search_runs
and the number of codes that hold a cut-off afterwards search_codes. The search sets
the trim sources with alter, since a reset reloads the models, and a single reset at its
end restores the run's temperature. The thd testbench keeps its tone off during the
search, so that its operating points lie at VCM.

In the sign-off the search runs once for each chip, a corner or a mismatch sample.
errflf.sim.signoff_bench runs as the command of each testbench. The first testbench of a
chip runs benches/flf3_search.sp at 27 C under a lock and keeps its figures beside the
runs. Every testbench of that chip then holds the kept code at its own temperature, in
place of its own search, and prints the search's figures before its own. A chip is the
run's header at 27 C, which holds the corner's models and the sample's seed, with the
netlist's circuit lines and the search deck. The unloaded testbench holds the code of
benches/flf3_search_unloaded.sp, the same search with no tap load, kept in the same way.
A search that fails keeps nothing and fails the run. The generated benches/flf3_*.sp still search for themselves, for use
outside the sign-off.

The filter has more than one operating point. ngspice's own sequence, a plain iteration
and then gmin and source stepping, can settle it latched, with LP below ground and HP
near VDD. Each operating point is therefore found by a transient of 6 us at steps of at
most 50 ns that follows the enable sequence, integrated by Gear's method. The cap
nodes and HP start at VCM, and EN_FILT follows its source through an RC delay and a
threshold, so that it rises 2 us into the transient, after the bias, the OTAs and the
precharge have settled. A transient of 5 us leaves a cap node 0.13 mV off the end of
this one at tt, so it is no longer than the state needs.

Each operating point is checked before a figure is read from it. The block is in a
wrong state where LP lies more than 50 mV off IN, HP more than 0.1 V off VCM, or, after
an ac analysis, LP's gain at 1 kHz 3 dB or more off 0 dB. The ac analyses keep their
operating point in a plot of their own (keepopinfo), where the check reads it. A wrong
state runs a second transient at half the step for 8 us, and then ngspice's own
sequence, and a state that is still wrong ends the run with a message and no figure.
In the precharge window the supply testbench checks LP against IN alone, since HP
follows no switch there. The startup testbench cuts the delay to 29 ps for its own
transient.

The startup and thd transients run at reltol 1e-4, since at the default of 1e-3 one
5.6 ns step at the EN_FILT edge threw the block into a latched state in run L6 (design
review B-16). Each checks the block's state before it measures: LP's mean over the
startup run's last microsecond, or over the thd record, within 50 mV of IN, and in the
thd testbench the fundamental within 10 % of the tone's 50 mV. The operating-point
transients run at the default reltol (design review R5-C).

3.2 Figures
~~~~~~~~~~~

The figures that each testbench prints are given in the table below.

=========  ==========================================================================
Bench      Figures
=========  ==========================================================================
ac         lp_f3db_mhz at -10 log10(2) dB below the LP gain at 1 kHz, lp_dc_gain_db,
           lp_atten_3mhz_db, hp_over_lp_f3db and bp_peak_over_lp_f3db, each the worst
           of IN = 0.8, 0.9 and 1.0 V and each input's lp_f3db and gain
supply     idd_on_ua enabled at IN = VCM, idd_precharge_ua in the precharge window and
           idd_off_ua with both enables low, at gmin and abstol of 1e-15
startup    t_settle_us from the EN_BIAS edge until LP stays within 1 % of its final
           value, every cap node and HP from 0 V, at each input, and t_step_us to 1 %
           of the step from VCM at IN = 0.8 and 1.0 V, with reltol 1e-4 and vntol 1e-7,
           and t_settle_source_us until LP stays within 1 % of IN = 1.0 V through
           150 kOhm
noise      lp_noise_uvrms, the LP output noise from 1 kHz to 10 MHz that ngspice's noise
           analysis integrates, at each input and the most of the three
thd        thd_db from the 2nd to the 5th harmonic of LP with a 100 mVpp sine at
           100 kHz around each input, at each input and the worst of the three
step       t_recover_us_up and t_recover_us_down from each 1 ns edge of IN, from 0.8 to
           1.0 V at 6 us and back at 12 us, until LP stays within 1 % of IN, and
           t_recover_us, the slower of the two
unloaded   the figures of ac with every tap unloaded
=========  ==========================================================================

The worst of three is the value nearest a bound of its row, the farther from the
window's centre for a row with both bounds. In the startup testbench EN_BIAS rises at
100 ns and EN_FILT 2 us later, after the bias and precharge shares. The transients end
at 7 us, where LP gives the final value, and take steps of at most 50 ns. Each time is
read where LP last leaves its band, on a straight line between the last point outside
the band and the next, so that it resolves more finely than the step. Since the
precharge drives LP to IN, t_settle_us is the time that LP takes to reach IN through its
switch, unless the end of the window moves LP by more than 1 %, as the OTAs' offsets can
under mismatch.

The start through 150 kOhm and the step testbench read LP against IN itself and not
against its final value, so that a block that stays away from IN reads the whole window,
6.9 us for the start and 6 us for each step. The step testbench starts as the startup
testbench does, and its single transient runs to 18 us at reltol 1e-4.

The thd testbench runs from the precharge as the startup testbench does, with the sine
on IN from the start. Its record starts at 6 us, 4 us after EN_FILT, and holds one whole
period at 50 ns steps, 40 to a period of the fifth harmonic. Each harmonic's amplitude
is the mean of LP times its cosine and sine over the record, a rectangular window. A
record of no whole number of periods stops the run without a figure.

3.3 Tests
~~~~~~~~~

tests/test_flf3_benches.py runs each testbench on a stand-in whose figures follow from
a formula. LP is a conductance into a capacitor, which the DC input and the trim code
scale, HP a series C and a shunt R to VCM, and BP a parallel LC behind a resistor. The
tests hold the cut-off, the attenuation, both shapes, the worst of three in both orders,
the search's code, RC settling times and a 1.1 % and a 0.9 % excursion on either side of
the band. The search ends at the top and the bottom code where the cut-off stays on one
side of the centre, and at six slopes it simulates each code once, with search_runs
equal to search_codes. The supply testbench reads 1.8 uA and 1.8e-4 uA on 1 MOhm and
10 GOhm. A stand-in with no -3.01 dB point in the sweep, and a run without the block,
fail. The state checks pass LP 49.9 mV off IN and fail it 50.1 mV off in either sense,
in every testbench, and the thd testbench passes a fundamental 9.9 % low and fails one
10.1 % low and one of 0.012 mV. The start through the source settles in C (R + 1/g)
ln 100, and LP settled 2 % off IN reads the whole run. The step testbench reads tau
ln 20 up and tau ln 25 down, prints the slower in both orders, counts a 1.1 % excursion
3 us after the edge and not a 0.9 % one, reads each whole window where LP stays 2 % off
IN, and fails without the block. The unloaded testbench reads the stand-in's HP and BP
without their loads.

Each shortcut stands against its long form in a second simulation of the block's
schematic at tt, 27 C. The long form of the search reads the cut-off at the found code
and both its neighbours, and the found code must be the nearer of the two adjacent
codes around the centre, with the cut-off that the search and the measurement at
IN = VCM read. The operating-point transient leaves every cap node and HP within 0.1 mV
of where one twice as long leaves them. A testbench that holds the found code reads the
cut-offs of the one that searched, and the search alone finds the same code from a run at -40 C as at 27 C.
tests/test_signoff_bench.py runs the command on stand-ins. One search serves two
testbenches and two temperatures of a chip, the unloaded testbench keeps a search of its
own, another chip searches again, and a missing
input, a garbled header or a failed search fails the run. With --either-side the command
runs the testbench at the found code and at the codes on either side of it within the
trim, and reports the slowest t_recover_us and its code. Its tests pick the slowest of
three unequal times wherever it lies, keep to codes 0 and 31 at the ends, and fail a
code that prints no time, a garbled time and a repeated or unknown flag. The startup transient at 50 ns steps reads every settling time within
50 ns of one at 10 ns steps, and the thd record of one period from 6 us at 50 ns steps
reads the distortion at IN = 1.0 V within 0.5 dB of two periods from 10 us at 20 ns.

4. Figures
----------

reports/flf3-schematic.md gives each row's worst figure on the schematic with its
corner, temperature and input, and the sizing's predictions beside them.
errflf.report.flf3 writes it from a sign-off folder.
