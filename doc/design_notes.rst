Design notes
============

These notes keep each design failure met while building Gumtik, with its cause and fix,
and each attempt at a limit that is not met yet. Every figure names the run that made it
and whether it comes from the schematic, the model or an extracted layout.

Reference ladder
----------------

The first ladder segment was drawn at 10 um by 1.8 um of rppd, taken from the sheet
resistance alone (260 ohm/sq). A single-resistor operating point at res_typ gave 53.8 ohm,
because the contact heads add about 4 ohm at that width. The segment was widened to 20 um
and its length set to 3.55 um, which gives 50 ohm within 1% at res_typ.

Comparator
----------

Charge split at the sampling switches
   When smp opened, the vin side (behind the cal mux) and the tap side (behind 4.5 pF) took
   different shares of the switch charge. This gave 22 mV of systematic offset and 30 mV
   between the two gates. An always-on copy of the mux now sits in the tap path, so both
   switches see the same source impedance, and the systematic part fell to single-digit mV.

No cancellation at first
   x rose from vss through the 20 uA tail in about 1 ns, so the cross-coupled NMOS
   regenerated on the stored levels before the input pair conducted. With ideal phases,
   10 mV on mp2's gate moved the threshold by -10 mV and on mn2 by +28 mV. A boost
   capacitor on the tail node, a delayed release of the NMOS source and hold capacitors on
   the gates brought these to +0.5 to 0.8 and 0.6 to 0.85.

Gate attenuation
   The floating gates follow x through the pair's Cgs, so about 0.3 V of common-mode move
   reached them, and the sampled difference fell to 0.6 to 0.8 of its value. A 30 fF cmim
   on each gate holds them. It costs tap charge (about 40 fF a gate against the 8 fF the
   ladder's decoupling was first sized for).

Switch overdrive
   At L = 0.3 um the sampling switch had 0.16 V of overdrive at slow_cold, 0.42 V.
   L = 0.5 um with W = 4 um gives 0.23 V and 1.1 kohm. The waveforms of the decision bench
   at slow_cold, 0.40 V, still show the gates at only 0.31 to 0.37 V when ev rises,
   against 0.403 V on vin, so the sample window does not settle there. The difference
   between the two gates (about 3 mV) is kept.

Mismatch of the join switches
   With x1 and x2 joined through two tail switches, ten samples at tt gave a 17 mV
   offset sigma, because the switches' threshold mismatch reaches the input at 0.7 to 1.9
   times its value. The input pair now shares one x node with one tail switch, and ten
   samples at tt, 0.12 V gave 2.64 mV (offset bench, schematic).

First-cut trim step
   The trim capacitance changes the level each output stores in pre-discharge and loads
   the output in evaluation, and the two effects nearly cancel. The net step changes sign
   with corner. Attempts so far, with ideal phases in a scratch harness unless noted:

   .. list-table::
      :header-rows: 1

      * - Trim variant
        - Corner, tap
        - Step a code
      * - unit 0.3 um x 0.2 um, channel on the output (first comparator sizing)
        - tt, 0.26 V
        - -15 mV
      * - unit 0.3 um x 0.13 um, channel on the output, gated by the bit
        - tt, 0.26 V
        - +0.31 mV
      * - same
        - slow_cold, 0.40 V
        - -1.17 mV
      * - gate on the output, channel on the bit
        - tt, 0.26 V
        - +0.04 mV
      * - same
        - slow_cold, 0.40 V
        - -0.23 mV
      * - same
        - fast_hot, 0.12 V
        - -0.90 mV

   With the committed design, codes 0 to 15 span 0.8 mV at tt, 0.26 V (offset bench,
   nominal devices). A 1.9 mV step needs well under 0.1 fC of imbalance a unit, which is
   below a minimum MOS capacitor. A trim that acts in evaluation only is the next step.
   Until then the calibration cannot remove the offset, and the calibrate bench always
   ends at code 15.

   A trim that acts in evaluation only was tried next: unit currents mirrored from vbp are
   switched into one output during ev, the bit choosing the side, with a half unit that
   moves side with cal. Results on copies of the offset bench, nominal devices:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Result
      * - unit 0.3 um / 1 um, no dump path
        - tt, 0.26 V: +1.29 mV at code 7, -2.30 mV at code 8; codes 0 and 15 out of
          the +-40 mV search
      * - sides swapped, 0.3 um / 2 um
        - tt, 0.26 V: about -8.7 mV a code overall but +2.4 mV from 7 to 8. The mirrors'
          charge, held while the switch is open, is dumped on the output at ev and sets
          the sign
      * - 0.15 um / 4 um with a dump switch to vss outside ev
        - tt, 0.26 V: 0.04 mV at code 0 and 1.91 mV at code 15, right sign, far too small
      * - 0.3 um / 1.8 um with the dump switch
        - right sign at every corner, but 4.4 mV from 7 to 8 at tt, 9.9 mV at slow_cold
          0.40 V and 6.9 mV at fast_hot 0.12 V, against 1.3 to 2.6 mV, for 15.5 units of
          static current a comparator

   The current trim's step follows the pair's conduction, which is weakest at slow_cold,
   so it grows 2 to 4 times there. No variant meets the step rule yet.

Decision time, not met
   Measured on the decision bench (schematic): 2.31 ns at tt, 0.12 V. At slow_cold,
   0.40 V, q does not reach vddd/2 before srl falls. The winning output climbs only toward
   x (about vin + Vsg, near 0.9 V) through the input pair, and the SR latch needs the
   difference of the outputs above VTN. Attempts: the tail-node boost and a larger
   sampling switch whose charge lowers the gates took the slow_cold decision with 0.4 V
   of difference from 2.9 to 1.8 ns with ideal phases, but not with the real SR latch.

   The waveforms of a late cycle at slow_cold, 0.40 V, show x reaching only about 0.91 V.
   The outputs kick the floating gates through the pair's drain capacitance (the winner's
   gate rises about 40 mV and the loser's falls), so the loser's input device takes most of
   the 14 uA tail and the winner climbs at about 0.1 V/ns. A late PMOS cross-coupled
   pull-up, enabled with the NMOS pair, was tried on copies of the comparator and the
   decision bench (schematic):

   .. list-table::
      :header-rows: 1

      * - Pull-up W/L
        - Corner, tap
        - decision_ns
      * - none (committed design)
        - tt, 0.12 V
        - 2.31
      * - none (committed design)
        - slow_cold, 0.40 V
        - no decision before srl falls
      * - 1 um / 0.3 um
        - slow_cold, 0.40 V
        - 2.07
      * - 2 um / 0.3 um
        - slow_cold, 0.40 V
        - 1.92
      * - 2 um / 0.3 um
        - slow_cold, 0.12 V
        - 1.72
      * - 2 um / 0.3 um
        - tt, 0.12 V
        - 1.27
      * - 4 um / 0.3 um
        - slow_cold, 0.40 V
        - 1.87
      * - 3 um / 0.5 um
        - slow_cold, 0.40 V
        - 2.14

   The 2 um / 0.3 um pull-up meets the limit with only 0.08 ns of margin, and on four tt
   samples at 0.12 V it raised the offset sigma from 1.82 to 2.11 mV. It has not been run
   on the ramp, offset at slow_cold, calibrate or power, so it is not in the committed
   comparator yet.

Offset sigma at fast_hot, not met
   The CI run gave 4.24 mV at fast_hot, 0.12 V (30 samples, schematic) against 4 mV, and
   2.52 to 2.94 mV at the other tt and fast_hot points. The only attempt aimed at the
   sigma so far is the single x node above (17 mV down to 2.64 mV at tt on ten samples).
   The next candidates are a larger NMOS pair, whose mismatch the budget puts at 1.4 mV at
   fast_hot, and a check of how much the ev-released pull-up tried for the decision time
   adds.

Ramp at slow_cold, not met
   The slow_cold ramp shows 15 codes and one reversal. Code 15 is never reached by
   0.424 V, and the first conversion after start-up reads code 2. Both follow from the
   comparator's slow decision at slow_cold, which leaves the SR latches holding old
   states. No attempt has been made on the ramp itself; the fix belongs to the decision
   time above.

Run time of one offset sample
   Restarting the transient at every bisection step cost 59 s of CPU a sample. One
   continuous transient with stop, alter and resume brought it to 48 s, which is still
   above the 15 s planned.

Comparator with tracked gates
-----------------------------

The gates are now driven through their input switches from trk's rise to ev's fall, a PMOS
latch with its sources on x pulls the winner up once the NMOS pair has split the outputs,
and the tail is biased from a resistor-fed leg sized for slow_cold. Figures in this section
come from the schematic (``signoff sim`` on the decision, offset and phase benches, or
scratch decks built from them where marked).

Bias start-up too slow
   With the cmim from vdda to vbp and a 40 kohm leg, vbp started at vdda after the 1 ns
   supply ramp and could fall only through the rppd into about 2 pF, a time constant near
   80 ns, so the tails carried about 1 uA in the first cycles. The cmim now goes from vbp
   to vss, and vbp settles to 0.52 to 0.57 V within 5 ns at slow_cold.

Slow regeneration at slow_cold
   With a tail equal to the bias leg (about 10 uA at slow_cold) the outputs split by only
   0.13 V by ev + 2.5 ns at 0.40 V, a regeneration time constant of about 0.33 ns. The
   tail is now four times the leg (42 to 53 uA at slow_cold, 0.17 ns). Because the leg gives
   about 1.5 times its slow_cold current at tt and 2.1 times at fast_hot, the tail carries
   73 to 78 uA at tt and the converter draws 1.10 mW there (ramp bench, tt).

Decision time set by the NMOS pair
   With the tail fixed, the time for the outputs to split by 0.5 V (scratch deck,
   slow_cold, 0.40 V) followed the NMOS pair's gate area: 1.25 ns at 4u/0.3u, 1.42 ns at
   4u/0.4u, 1.51 ns at 4u/0.5u. A wider or earlier PMOS latch (4u/0.3u) was slower
   (1.66 ns), because it loads the outputs and takes current from x. The offset moved the
   other way (8 seeds, tt, 0.12 V: 3.85 mV at 4u/0.5u, 4.24 mV at 4u/0.4u).

NMOS release sets the cancellation
   The NMOS pair must conduct while the outputs still sit at their stored levels, but only
   once the input pair is on. Releasing ns straight from ev raised the 8-seed sigma at
   slow_cold, 0.40 V, from 4.48 to 6.43 mV, and a later release raised it at tt from 4.49
   to 6.90 mV (4 seeds). ns now falls as x reaches about 0.8 V.

PMOS latch adds no offset
   With its release switch held open on the same seeds, the tt sigma at 0.12 V was 4.53 mV
   against 4.49 mV with the latch working (4 seeds).

Evaluate edge kicked the gates
   A skewed local ev inverter and an 8 um evaluate switch lifted x before ev crossed vdda/2
   on the pin, and through the switch's Cgd and the pair's Cgs moved both gates by about
   0.5 mV at ev (0.57 mV at fast_hot). Both were reverted, giving up about 0.1 ns.

trk edge overshoot
   Without hold capacitors the trk edge lifts each gate about 110 mV above its source
   through the switch overlap at fast_hot. It settles with a time constant of about 55 ps,
   so under 0.05 mV is left at ev. Shortening the settling timer would bring it back.

trk fell late
   trk first fell through the ev line's sense inverter, 0.42 ns after ev at tt, and az rose
   at 6.16 ns. The trk gate now takes the hold node directly, so trk falls 0.05 ns after ev.

The NMOS pair sets the offset
   The first tracked-gate core gave 8-seed sigmas of 4.48 mV at slow_cold, 0.40 V and
   4.24 mV at fast_hot, 0.12 V. A larger input pair (16u/0.2u) raised the slow_cold figure
   to 5.98 mV, and a pair of equal area at 4u/0.4u to 6.29 mV, so the input pair is not the
   term. Enlarging the NMOS pair brought it to 2.45 mV at 8u/0.5u and 2.53 mV at 6u/0.5u.
   6u/0.5u was kept, because 8u/0.5u took the decision time to 2.11 ns at 0.40 V. With
   16 seeds the sigma is 2.54 / 2.50 mV at tt, 2.55 / 3.01 mV at slow_cold and
   3.09 / 2.69 mV at fast_hot (taps 0.12 / 0.40 V, offset bench, schematic).

Systematic mean
   The nominal threshold sits 1 to 3 mV above the tap. A scratch bench that fed vin through
   the tap's own network (200 ohm and 4.5 pF) took the mean at tt, 0.12 V from 1.47 to
   0.09 mV with the trim removed, so the switch charge splits unevenly between the 50 ohm
   input source and the decoupled tap. The mid code adds about 0.4 mV, because it puts one
   trim unit more on outp.

Release pull-down stalled under wire load
   rel_b fell 0.40 ns after ev on the schematic but 1.04 ns after ev with 10 fF of wire on
   the node, through a 0.15u/1u device. At 0.3u/0.5u it falls at 0.29 and 0.65 ns.

Faster evaluate chain raised the offset
   Doubling the evb, evd and ns drivers moved ns forward and raised the sigma at
   slow_cold, 0.40 V from 4.49 to 5.11 mV for at most 0.12 ns. The chain was kept.

Tail cut once the outputs split
   The tail used to feed the losing side until ev fell, 72 to 83 uA a comparator at tt
   after the decision (decision bench, schematic), about 0.4 mW of the converter's power.
   A split detector (two 0.15/0.26 um NMOS from split_b to one output, gated by the other,
   and a PMOS that recharges split_b while ev is low) now pulls split_b low once one output
   exceeds the other by an NMOS threshold, and the evaluate switch's gate tsw is the NAND of
   ev and split_b. The saved current funds a tail of four times the former W/L (64/0.25 um),
   a 2/0.13 um PMOS latch and wider sense devices in the SR latch. On the schematic the
   decision at slow_cold went from 1.81 / 1.94 ns to 1.15 / 1.35 ns (0.12 / 0.40 V), with
   about 2 uA left after the decision, and the typical ramp's power from 1.10 to 0.83 mW.
   With the ns pull-down at 2 um the loser sat at 0.46 V at fast_hot, 0.12 V, where the tail
   carries about 390 uA, and the split was never seen, so that pull-down is now 8 um.

Power on the extracted comparator, not met
   The typical ramp on the drawn comparator (``signoff sim`` of the ramp bench on the tree
   of commit a4bfa06, extracted, fingers merged) gave 1.57 mW, with 0.98 mA on vdda and
   0.32 mA on vddd, against 0.83 mW for the same core on the schematic with the first-cut
   trim. A scratch proxy, the decision bench's run deck moved to tt with the input fixed
   20 mV from the tap and the comparator's vdda current averaged over whole cycles, gave
   68.2 uA for that drawing. Of about 670 fC a cycle, the trim took 214 fC (its PMOS moved
   to a separate supply in a second copy of the deck), and the wiring of all the
   comparator's nets about 38 uA's worth, as wiring times rise a cycle at 100 MHz.
   The costliest nets are the trim's ns copy (34 fF, 4.2 uA), x (15 fF, 2.5 uA), ev, evb,
   the outputs, evd, ns and split_b (1.2 to 2.4 uA each), and each selected step node
   (about 1.2 uA).

   Attempt one, the core with its own cut switch (see Cut switch in series with the
   evaluate switch): 65.3 uA on the proxy, 4% lower. Attempt two, the trim's copy chain
   without its 4 um evb load and the middle-node reset inverter moved onto the axis
   (10.7 fF on az_b against 15.2 fF): the trim's share fell from 214 to 205 fC a cycle.
   Attempt three, the input switches at 2/0.13 um in place of 4/0.5 um on trk (see Input
   switches on trk): the phase bench's power at tt fell from 245 to 192 uW (schematic).
   With all three in the drawing, the typical ramp gave 1.42 mW (0.92 mA on vdda, 0.26 mA
   on vddd; ``signoff run`` on the tree of commit 030c86d, extracted), still over 1.2 mW.
   The remaining excess sits in the drawing's wiring and in the pre-charge itself, which
   charges x and both outputs from vss to vdda every cycle. A compact redraw of the trim's
   step arrays and ns copy and a shorter evb route are the levers left; neither was tried.

Supply charge by interval
   The charge bench finds the threshold at code 8 as the decision bench does, alternates
   3 mV above and below it, and splits one comparator's vdda charge over the last two
   cycles at the phase edges. At tt, 0.26 V the drawn comparator took 676 fC a cycle:
   378 fC from ev to the cut, 25 fC from the cut to ev's fall, 61 fC until the headers
   turned on, 150 fC in pre-charge, 56 fC in pre-discharge and 5 fC in the rest. The cut
   came 0.46 ns after the SR latch output. The schematic took 434 fC, with its cut 0.11 ns
   after q. The tail carried 167 uA from ev to the cut in both. The trim's share was
   203 fC drawn and 91 fC on the schematic, with its vdda on a source of its own in a
   scratch copy of the run deck, because the bench cannot reach a pin inside the
   comparator. The tail's own current is read on the schematic only, since the
   extraction renumbers its devices. (``signoff sim`` on a copy of the tree of commit
   42aab7d, gear integration, like every figure of this entry and the next two.)

Tail cut at the latch's write
   split_b was pulled down by a 0.15/0.26 um pair and cut driven by a minimum inverter,
   against 8.6 fF of wiring on split_b and 6.2 fF on cut beside the 8 um switch's gate.
   On the schematic at slow_cold, 0.40 V split_b fell slowly enough that the inverter
   took 0.3 ns to raise cut. The pair was made 0.5/0.13 um and the inverter 1.2/0.3 um. On
   the schematic the cut came 0.02 to 0.07 ns after q at every corner and both end taps
   (charge bench, 3 mV either side), and the outputs stood at 0.88 and 0.02 V when it
   did. The decision at slow_cold went from 1.277 to 1.292 ns at 0.12 V (schematic) and
   from 1.778 to 1.793 ns at 0.40 V (extracted), because the larger pair loads the
   outputs. The offset sigma at tt, 0.12 V was 2.94 against 2.91 mV (30 samples,
   schematic). Redrawn, the comparator's charge at tt fell from 676 to 638 fC a cycle, but
   the cut still came 0.17 ns after q at tt and 0.24 to 0.25 ns at slow_cold, 0.40 V and
   fast_hot, 0.12 V (extracted). split_b's wiring sets the rest: a 2.4 um inverter gave
   0.15 ns at tt, because split_b then fell later, and a 0.8 um pair (scratch edit of the
   extraction, not drawn) gave 0.105 ns at tt and 0.13 to 0.155 ns at slow_cold, 0.40 V
   with the decision at 1.809 ns. A shorter split_b track is the lever left. After the
   faster cut, x falls about 0.09 V in the next nanosecond at slow_cold, and vin at the
   comparator's own pin moves by up to -0.18 mV, against 0.05 mV before (schematic, one
   comparator cut); the converter's figure for this comes from the kick row, not run yet.

   Taken back out after the CI run on commit 00d2462 (``bash .ci/run`` on a clean clone,
   stopped after 85 minutes, extracted, trapezoidal integration), whose offset bench gave
   sigmas of 3.60 / 3.11, 3.14 / 3.23 and 4.74 / 3.82 mV at 0.12 / 0.40 V (tt, slow_cold,
   fast_hot; 30 samples) against 2.65 / 2.38, 2.39 / 3.10 and 3.78 / 3.08 mV before, so
   fast_hot, 0.12 V missed the 4 mV limit. Every point rose, by 4 to 36%, while
   one sample of 30 carries about 13% of sampling spread; and the earlier, faster cut
   inverter (Sample draws follow the extracted device order) had raised the fast_hot sigma
   the same way. The offset bench bisects down to 0.25 mV of overdrive, far below the 3 mV
   at which the early cut was checked, so a cut that opens the tail while a slow split is
   still forming most likely biases the decision; that was not isolated in a run. The same
   CI run gave 1.353 mW on the typical ramp (1.415 mW before), 1.038 and 1.838 mW at
   slow_cold and fast_hot, decision times of 1.517 / 1.810 ns at slow_cold, and residuals
   of -1.41 to +1.03 mV. A cut for the tail must be judged by the offset bench at every
   corner, not only at 3 mV of overdrive.

Late threshold at slow_cold, 0.40 V on the schematic
   The decision and charge benches give no figure on the schematic at slow_cold, 0.40 V,
   with the old cut and the new one alike. The first two search cycles decide below at
   +8 mV, later ones above down to +5 mV, so the threshold drifts by more than 3 mV over
   the first 40 ns. Started 40 ns later, in a scratch copy of the run deck, the search
   settles at 4.06 mV, and the decision takes 1.527 ns with the old cut and 1.545 ns with
   the new. The drawn comparator passes as the bench stands. The cause was not found.

Offset sigma on the extracted comparator, met
   The first whole run on the drawn comparator with the core of Tail cut once the outputs
   split gave 5.40, 5.30 and 6.82 mV at 0.12 V (tt, slow_cold, fast_hot; CI run on the
   tree of commit a650da4, 30 samples, extracted), against 4.15 mV at fast_hot on the
   schematic (16 samples). Deleting every wiring capacitor from that extraction took the
   fast_hot, 0.12 V sigma from 5.49 to 4.38 mV (8 samples, same draws, plain ngspice on the
   run decks) and halved the gate error at ev, from 2.4 to 2.7 mV to 1.2 to 1.4 mV. That
   core, whose tail was four times the first one's and whose evaluate switch was driven by
   a NAND of ev, was sensitive to the drawn loads.

   Attempt one, a bias leg of 8/0.25 um (half the tail current): 5.27 mV at fast_hot, 0.12 V
   (16 samples, extracted), 3.72 mV at tt, decision 1.51 / 1.55 ns. Not kept. Attempt two,
   the core of Cut switch in series with the evaluate switch, drawn: 3.75 mV at fast_hot,
   0.12 V (3.69 mV on 32 samples) and 2.64 mV at tt, 0.12 V (16 samples, extracted),
   against 3.68 mV for the same core on the schematic. Kept. On that core, deleting only the
   outputs' wiring, x's or the gates' moved the sigma between 3.21 and 3.65 mV against
   3.23 mV (8 samples), within sampling, so the output capacitance is not the cause.
   Attempt three, the NMOS release moved: with the evd inverter at 0.6/0.3 um (later) the
   sigma was 5.74 mV, at 2.4/1.2 um (earlier) 4.66 mV (fast_hot, 0.12 V, 16 samples each),
   so the present 1.2/0.6 um sits near a sharp optimum; neither was kept. A release that
   follows the rise of x was not tried. A larger NMOS latch (8/0.5 um) gave 3.25 mV but
   1.81 ns at slow_cold, 0.40 V, and was not kept either. With the trim resized and the
   input switches shortened, the drawn comparator gave 3.19 mV at fast_hot, 0.12 V
   (16 samples). The whole run on the tree of commit 030c86d then gave 2.65, 2.39 and
   3.78 mV at 0.12 V and 2.38, 3.10 and 3.08 mV at 0.40 V (tt, slow_cold, fast_hot; 30
   samples, extracted), every point within 4 mV, and the row is met.

Sample draws follow the extracted device order
   Magic orders the extracted devices by geometry, and the mismatch draws follow the device
   order of the netlist. Resizing one device moved it from position 38 to 77 in the
   extraction, so every later device drew anew under the same seed. Two drawn variants can
   therefore not be compared sample by sample, and a 16-sample sigma carries about 18%
   of sampling uncertainty. The same core with a faster cut inverter gave 4.29 mV (16) and
   4.36 mV (32) against 3.75 and 3.69 mV. The cut acts after the decision, so this is most
   likely sampling, but it was not resolved, and the measured design was kept.

Cut switch in series with the evaluate switch
   With the evaluate switch's gate driven by the NAND of ev and split_b, ev's edge reached
   the gates through x at fast_hot (0.53 to 0.87 mV of gate error at ev, schematic). The
   evaluate switch is back on evb, and a second 8 um switch in series, driven by an inverter
   of split_b, cuts the tail. The tail is three times the first one's current at 0.35 um
   (67.2 um, W/L twelve times the bias leg), because the sigma at fast_hot followed the
   tail current (2.09, 2.25, 2.59 and 2.92 mV for one to four times, 8 samples), and the
   evd inverter is doubled so that ns falls 0.09 ns after x at slow_cold. At the 0.40 V tap
   the series switch and the smaller tail share about 80 mV of headroom at slow_cold, so
   the decision there went from 1.53 to 1.75 ns (extracted). The evb route now crosses the
   core to reach the switch (12.3 fF against 5.6 fF), and ev lost the NAND's branch
   (19.8 fF against 27.5 fF).

Input switches on trk
   The input switches were 4/0.5 um, 2 um2 of gate a side on trk, which every comparator
   charges each cycle from the phase generator. At 2/0.13 um, with a lower on-resistance
   (W/L 15 against 8) at a seventh of the gate area, the phase bench at tt gave 192 against 245 uW (schematic, with
   its 15 comparator stand-ins resized alike). On the schematic at fast_hot, 0.12 V the
   sigma over the same 15 samples was 3.31 against 3.28 mV and every sample sat 2.0 to
   2.75 mV lower, nearer the tap. The gates sit 1.3 to 1.6 mV from their sources at ev,
   against 0.8 to 1.2 mV with the larger switches, on both sides alike, because less
   channel charge holds them against the kick from x. On the drawn comparator the decision
   at slow_cold, 0.40 V went from 1.75 to 1.78 ns together with the trim's resizing
   (``signoff run`` on the tree of commit 030c86d).
   trk is now lighter than ev and falls 10 to 20 ps before it (phase bench, schematic), 0.3
   to 0.5 ns after the SR latches have closed, so the gates float only once the decision is
   held.
   The decision bench's waveforms at slow_cold, 0.40 V (scratch copy of the run deck of
   ``bash .ci/run`` on commit 63d1512, extracted) show both gates kicked up by 111 and
   114 mV about 0.5 ns after ev, as x rises, and back within 5 mV by 1.0 ns. The same deck
   with only the two switches set back to 4/0.5 um (scratch edit of the extracted netlist
   and of the trk stand-in) gave a kick of 30 mV and the same decision, 1.779 against
   1.778 ns. The kick is common to both gates within 3.4 mV, and the offset and residual
   rows include it, but it works against the architecture's aim that the gates stay
   driven while the latch starts, and on the converter's vin, which has only its 50 ohm
   source behind it, it may widen the threshold shift below the taps. That shift was not
   measured on this design.

Trim by a step at the NMOS release
----------------------------------

The trim steps each output at the moment ns falls, through overlap capacitance only. A
coupling-cell array was built first (commits 191db6b and c4958b2) and was too large for the
converter's ramp. The released trim is the compact array described under Compact coupling
trim, with one shared coupling node a side.

Scratch study with ideal phases
   Every figure in this table comes from scratch decks with ideal phase sources, on a
   scratch copy of the first-cut comparator changed toward the tracked-gate core. Each
   mechanism acted on outp and then on outn, and half the difference of the thresholds is
   given, in mV, positive when it raises the threshold acting on outp.

   .. list-table::
      :header-rows: 1

      * - Mechanism
        - tt, 0.12 / 0.40 V
        - slow_cold
        - fast_hot
      * - 1 fF present in pre-charge and pre-discharge only (ideal switch)
        - -0.46 / -0.98
        - -0.55 / -1.48
        - -0.13 / -0.56
      * - 1 fF present in evaluation only (ideal switch and buffer)
        - -0.57 / -1.19
        - -0.26 / -4.93
        - -2.02 / +0.44
      * - charge step of 0.1 fF x vdd before evaluation
        - +0.79 / +1.61
        - +1.12 / +2.91
        - +0.30 / +1.19
      * - minimum NMOS stepped by the comparator's own ns
        - +2.16 / (0.26 V) +2.27
        - +2.04 / +4.54
        - +1.51 / +2.44

   The three capacitor mechanisms spread by 9.6 to 11.7 times over the six points, or
   change sign, against the factor of 2 that the step rule allows. A step aligned with the
   fall of ns spread least (within 1.8 except at slow_cold, 0.40 V), and moving it 0.15 ns
   either way raised the spread to 4 to 7. Replacing the ideal pre-discharge switch by a
   minimum NMOS added -1.11 to +1.45 mV of charge injection for one unit, as large as the
   wanted step and of either sign, so no trim device is switched by a phase line.

Coupling-cell trim
   Each unit is a cell of two minimum NMOS devices coupled through overlap only, one with
   its gate on the output and one with its gate on a step node, with their channels joined
   and reset to vdda in pre-charge. The bits select statically which side's cells follow a
   local copy of the comparator's ns chain. Inverted channels were avoided because their
   capacitance changes up to 7 times over the output swing. Multi-finger devices coupled
   less a finger than separate ones, and one select switch for a growing group stepped
   later, which moved the 7-to-8 step from 0.8 to 6.5 mV between corners. The array now
   repeats one cell and sizes each select switch with its group.

Trim step, slow_cold at 0.40 V
   With the coupling-cell array, the trim bench (schematic, nominal devices) gave mean steps of 1.67 to 2.47 mV at eight
   of the nine corner and tap points and half steps of 0.50 to 0.53 steps, but 3.03 mV at
   slow_cold, 0.40 V, against 2.6 mV. There the tail sits in triode (x reaches about
   0.97 V of 1.08 V), the pair carries a few uA a side while the outputs resolve, and
   every trim acting on the outputs is inflated by the same factor. Attempts: the
   capacitor mechanisms above (spread 9.6 to 11.7), the step timed 0.15 ns earlier or later
   (spread 4 to 7), and the current trims of the first cut (3.6 times toward this point).

Coupling-cell trim too heavy for the converter
   The coupling-cell trim adds about 220 devices to each comparator, so the converter grew
   from about 1,400 to about 4,500 devices. In a whole ``signoff run`` on the working tree
   (8 cores shared with other runs) none of the three ramps finished within the ramp
   bench's 40 minutes, against 10 minutes at tt and 23 minutes at slow_cold with the
   first-cut trim (``signoff sim``, schematic), and one offset sample at slow_cold took
   about 90 s of CPU against 24 s. The converter kept the first-cut trim for one release,
   and the coupling-cell array stays in the repository history (commit 191db6b) with its
   figures above. The compact array below replaced both.

Compact coupling trim
   Each side has one middle node (mid_p, mid_n), reset to vdda while az is high. One NMOS
   with its gate on the output and its channel on the middle node couples it to the output,
   and five step devices (bits 0 to 3 and the half unit) have their channels on the middle
   node and their gates on their own step nodes. The bits select which side's step node
   follows the local copy of ns. Each bit's share is its own overlap against the fixed total
   capacitance of the middle node, so the charge into the output is linear in code within
   2.5%. The array has 65 devices against about 220 for the cells. Figures below come from
   the trim bench on the schematic, nominal devices.

Finger count in the step devices
   With the step devices written as one 0.3 um unit at ng=1, 2, 4 and 8, the trim bench at
   tt, 0.26 V gave a mean step of 1.55 mV, but a step from code 7 to 8 of -0.125 mV and a
   half step of -8.5 steps. In the kit's model a multi-finger instance keeps the outer
   fringe capacitance of one finger (cfrw / ng a finger), so its overlap grows 1.66, 2.98
   and 5.63 times one finger at ng=2, 4 and 8, and bit 3 weighed less than bits 0 to 2
   together. The extraction gives one device a finger, each with its own fringe. The
   netlist now keeps ng=1 at the total width, which couples within 1% of separate fingers,
   and gives the junction areas of the drawn fingers. The step from 7 to 8 became 1.44 mV.

Select gates starved by their bit inverters
   With minimum bit inverters, the channel charge of bit 3's 2.4 um select gate pulled
   trim3_b from 1.2 V to 0.87 V as the step fell, and step_3n fell 12 ps after bits 0 to 2
   (scratch deck with ideal ev and clamped outputs, code 7, tt). The step from 7 to 8 was
   then 10 to 23% below the mean step, down to 1.06 mV at slow_cold, 0.12 V. Each inverter
   is now sized with the select gates it drives, and the bits fall within 3 ps of each other.

Trim step on the faster core
   Sized on the earlier core, the compact trim gave steps of 1.375 to 2.47 mV at all nine
   corner and tap points. On the core with the evaluate switch cut at the split (see Tail
   cut once the outputs split), the steps fell to 0.94 to 1.80 mV, below the 1.3 mV minimum
   at 0.12 V at every corner, because the larger tail and faster regeneration lower ID/gm at
   the moment of the step. The coupling device went from 2 um to 3.3 um and bit 3 from 2.4
   to 2.42 um, 1% over eight units, because the step from 7 to 8 trailed the mean step by 8%
   there. The spread between the smallest and largest step stayed near 1.8, against the 2.0
   that the rule allows.

Residual offset after calibration, met
   In the CI run on the tree of commit a650da4 every one of the 48 calibrate runs (8
   samples at each corner and end tap, extracted comparator) came within -0.66 to +2.72 mV
   of its tap, against +-3 mV, although the trim steps there are only 0.95 to 1.69 mV. The
   pending row was then stale and failed that run.

Waveforms at slow_cold on the drawn comparator
   The decision bench of that CI run (slow_cold, 0.40 V, extracted) was rerun as a scratch
   copy with every phase line, the gates, outputs, x, ns, tsw, q and the middle nodes
   written out. Every phase line swings from about -0.03 V to 1.10 V of 1.08 V. The outputs
   store 0.57 V and split to 0.02 and 1.03 V, q settles 1.6 ns after ev, tsw rises again
   about 2 ns after ev once the split is seen and x then droops to 0.92 V, and mid_p and
   mid_n step down as ns falls. The gates sit within 0.06 mV of their sources 0.3 ns before
   ev, but 2.3 to 2.7 mV off at ev's crossing of vdda/2, where ev's own edge and tsw's fall
   couple into them, and both are kicked about 18 mV above their sources as x rises. The
   decision figure matched the CI run's (1.533 ns).

Trim step on the extracted comparator
   Drawn, the compact trim first gave mean steps of 0.27 to 0.56 mV (trim bench on the
   extracted netlist) against 1.53 to 2.25 mV on the schematic. Three causes were found on
   the extracted netlist at slow_cold, 0.12 V. ns_copy fell 0.16 ns after the comparator's
   ns (17 ps on the schematic), because it carries 33 fF of wiring against 10 fF and its
   pull-down was still 2 um, so the step landed while the outputs were already splitting.
   mid_p fell 0.375 V against 0.72 V on the schematic, under 6.6 fF of wiring and a middle-
   node junction that Magic lumps on one finger (4.11 um2) while the model card gives every
   other finger its default area. The step nodes' own wiring onto the middle node upset the
   binary weights (the half unit's drop coupled 0.36 fF against its 0.17 fF of overlap).
   The copy's pull-down went to 8 um and its evd driver was doubled (ns_copy now falls 6 ps
   after ns), xout went from 3.3 to 6.6 um, the half unit's drop was moved (0.05 fF), and
   bit 3 went to 2.74 um against the 0.5 fF of wiring on bits 2 and 3. The steps are now
   0.95 to 1.48 mV, met at slow_cold and tt 0.12 V only, with half steps of 0.22 to 0.56.
   The spread over the nine points is about 1.55, so a coupling about 1.4 times larger
   (or a lighter middle node) and bit 3's wiring moved off the middle node are the next
   steps.

   Widening the coupling device from 6.6 to 9.9 um raised the steps by only 3 to 18%
   (slow_cold 0.12 V 1.51 mV, fast_hot 0.40 V 1.35 mV, trim bench, extracted), because it
   already dominated the middle node. Widening the step devices was the stronger lever: a
   0.45 um unit gave 20% more and a 0.6 um unit a further 22 to 29%. With the wider step
   devices ns_copy fell 37 to 40 ps after ns, until the copy chain's 4 um evb load was
   removed (16 ps at tt, 9 ps at slow_cold), since the drawn wiring now does its work. With
   a 0.6 um unit, bit 3 at 5.06 um and the half unit at 0.36 um, every step row was met at
   the nine points on the earlier core (1.49 to 2.23 mV, 7-to-8 steps 1.63 to 2.56 mV, half
   steps 0.30 to 0.69). Each selected step node still carries about 10 fF of wiring, so the
   small selects of bit 0 and the half unit step late at slow_cold; wider selects moved the
   half step out of its window at tt (0.72) and were not kept.

   On the core with its own cut switch the same array gave mean steps of 2.09 to 2.90 mV,
   over 2.6 mV at three points, with half steps up to 0.77. The 7-to-8 step trailed the
   mean by up to 26% at fast_hot, because bit 3 came out about 0.2 units short against
   bits 0 to 2. The unit went to 0.45 um (steps 1.93 to 2.55 mV, half steps still up to
   0.78), then to 0.44 um with bit 3 at 3.86 um, 10% over eight units, and the half unit at
   0.26 um. The nine points then gave mean steps of 1.91 to 2.55 mV, 7-to-8 steps of 1.69
   to 2.38 mV and half steps of 0.39 to 0.64 (trim bench, extracted, run in a scratch
   output folder on the tree of commit 030c86d), every row met. The largest step,
   at tt, 0.40 V, is 0.05 mV under 2.6 mV.

Converter thresholds below their taps
   A ramp of 0.5 mV a conversion around tap 8 (scratch copy of the ramp bench, tt,
   schematic) shows the converter's vin node 3.96 mV above its source at ev's rise and up
   to 49 mV above it during evaluation. When x rises, the 15 input devices couple charge
   through their gates into vin, which has only the 50 ohm source behind it, while each tap
   has its own 4.5 pF. The comparators therefore see a higher input than the source, and
   the threshold, in terms of the source, sits at 254.3 mV against 260.0 mV for tap 8 with
   the end drops. A 4.5 pF cmim on vin lowered the peak to 19.5 mV but left 7.5 mV at ev and
   moved the threshold by only 1 mV. The calibration cannot see this term, because cal puts
   the tap on both gates. The fix is open.

Input kick against the source, candidates
   A scratch deck held the converter's input 1 mV below tap 1, 8 or 15 through 50 ohm
   (tt, code 8; scratch decks and ``signoff sim`` on a copy of the tree of commit 42aab7d,
   gear integration) and read vin against its source and the difference of the two gate
   errors where that tap's outputs last sat within 5 mV before parting. The drawn
   comparator gave 7.0 / 3.5 / -1.2 mV on vin and 9.6 / 4.5 / -0.1 mV between the gates
   at taps 1 / 8 / 15; the schematic 17.2 / 4.9 / -0.6 and 21.3 / 6.0 / -0.8 mV, since
   there the latch starts 225 ps after ev at tap 1, on the kick's peak. x rises about
   0.85 V at 12 V/ns just before ns falls, and both gates jump 20 to 40 mV. At tap 8 on
   the schematic, the source at 0 / 50 / 100 ohm gave 0.0 / 4.9 / 23.6 mV on vin at that
   instant.

   On the schematic: the tail-node capacitor at 20 fF gave 13.3 / 3.6 / -0.6 mV on vin,
   with x still rising at 12 V/ns. A 2.5 fF cmim from each output to the other side's
   gate gave 15.7 mV at tap 1 and was dropped. PMOS capacitors from the tail node onto
   each gate, which falls about 0.16 V as x rises, gave 5.4 / 0.0 / 3.4 mV at 1 x 1 um
   and 1.0 / -0.6 / 0.0 mV at 2 x 1 um, with decisions of 1.27 / 1.55 ns at slow_cold,
   0.12 / 0.40 V. Bisected, the converter's thresholds moved from -11.2 / -5.8 / -1.3 mV
   to -3.2 / +0.3 / +3.7 mV from the resting taps: the tail node's fall is nearly the
   same at every tap, so it acts as a fixed charge and reverses the spread. trk's rise
   also lifts the tail node 50 mV above vdda through these capacitors, and vin sat up to
   1.4 mV low at ev (2.6 mV at 100 ohm). Not kept. The instantaneous error ranked that
   candidate best and missed its +3.7 mV at tap 15, so candidates are judged by bisected
   thresholds from here on. A compensation that follows each comparator's input-side
   conduction, on a node held firmly during track, is still open; part of the shift comes
   later, while the other comparators' outputs swing on their input devices' drains.

Waveforms at slow_cold
   The decision bench at slow_cold, 0.40 V, was rerun with the gates, x, ns, the outputs,
   the SR latch and every phase line saved (scratch copy of the bench, schematic). Every
   phase line swings from -0.03 V to at least 1.10 V of 1.08 V. The outputs store about
   0.5 V in pre-discharge and split fully, and the winner rises to x near 1.0 V. As x rises
   at ev, both gates are kicked about 40 mV above their sources for about 0.3 ns. The kick
   is common to the two gates, the printed gate error (0.3 mV) is taken at ev's crossing
   of vdda/2 just before it, and the gates are back within a few mV by the decision. The
   same kick appears, smaller, at trk's rise.

Comparator layout
-----------------

The comparator with its trim is drawn by layout/gumtik_cmp.py from the kit's PCells, and
checked by ``signoff run signoff/gumtik_cmp.toml``. Figures below come from the extracted
netlist unless marked.

Output wiring in the first floorplan
   outp and outn first ran in two channels joined at the block edges, and every unit track
   spanned its whole column. outp carried 45 fF and outn 40 fF of wiring, and the 5 fF
   difference acted as offset. Both outputs now share one channel with mirrored drops and
   tracks only between their first and last via, about 20 fF each within 0.2 fF.

Track neighbours set an offset
   g2's track lay beside ns and coupled 3.6 fF to it while g1 had no such neighbour, and the
   extracted threshold sat 4.4 mV below the schematic's at slow_cold, 0.40 V. g1 and g2 now
   share one track, vsel and vref another, each with empty tracks beside it (0.6 mV).
   Shielding with vss tracks raised the gate load from 14 to 23 fF and was dropped.

Weak release node
   rel_b carried 21 fF with its devices at opposite ends of two rows, and the PMOS latch was
   not released within the window. With the three devices together it carries 4.3 fF.

Dummies on vdda failed LVS
   Dummy fingers with their gate on vdda were extracted as two extra PMOS devices. Each
   dummy's gate now sits on its own source and drain net, so the match drops it.

Substrate marker in the PMOS PCell
   The kit's PMOS PCell draws a Substrate shape over its last drain pad. The assembly keeps
   only the drawing layers of each device.

Decision time on the first drawings
   The specification holds the 2.0 ns decision time on the extracted comparator at
   slow_cold. Each attempt below was measured with the decision bench on the netlist that
   ``signoff/gumtik_cmp.toml`` extracts (3 mV overdrive, code 8, no mismatch).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - outp / outn wiring
        - slow_cold, 0.12 / 0.40 V
      * - rows and channels, outputs in one channel with mirrored drops, first-cut trim
        - 24.8 / 25.1 fF
        - no figure / no figure (about 3.0 ns at 3 mV in a scratch deck)
      * - core drawn as one column, outputs on short Metal3 lines, first-cut trim
        - 20.6 / 21.1 fF
        - 2.67 ns / no figure (3.2 ns in a scratch deck)
      * - core resized against estimated loads of 15 fF on the outputs and x (schematic
          with scratch capacitors): faster evaluate chain, larger PMOS latch, wider input
          pair, wider tail, earlier latch release
        - estimate
        - best 2.09 / 2.30 ns
      * - coupling-cell trim drawn in four cell columns a side
        - 48.7 / 48.9 fF
        - no figure / no figure; at tt, 0.12 V 2.76 ns with the threshold at 24 mV

   With every wiring capacitor removed from the second extraction the decision took
   1.88 ns against 1.82 ns on the schematic, so the wiring is the whole gap. At slow_cold,
   0.40 V the tail sits in triode (x reaches 0.97 V of 1.08 V) and gives about 35 uA, the
   NMOS latch devices carry about 9 uA each, and the regeneration time constant is about
   0.22 ns against the 0.11 ns that 1.6 ns would need. More current in regeneration does
   not fit the power limit (1.10 mW of 1.2 mW at tt). Two changes were not tried: turning
   the tail off once the outputs have split, which would fund a larger tail, and an SR
   latch that needs less than an NMOS threshold of output split.

Coupling-cell trim in the layout
   Drawn (commit c4958b2) in the row and channel style, each of the 62 cells needs a drop for its middle
   node, which then carries 4.7 to 9.3 fF against a designed coupling of a fraction of a
   fF, and each cell adds about 0.28 fF directly from its step node to its output. The
   extracted threshold sits 21 mV above the schematic's at tt. A compact cell, with the
   NMOS pair and the reset PMOS abutted and the middle node in Metal1 only, is the next
   step, and the trim bench must then run on the extracted netlist.

Decision time on the extracted comparator, met
   The comparator was redrawn with the compact trim and the core whose evaluate switch is
   cut at the split. Each output carries 11.06 fF of wiring, x 13.85 fF, ns 10.1 fF and
   each gate about 6.6 fF. The decision bench on the extracted netlist
   (``signoff run signoff/gumtik_cmp.toml``) gives 1.47 ns at 0.12 V and 1.51 ns at 0.40 V
   at slow_cold, against 1.15 and 1.33 ns on the schematic. The steps toward it, each
   extracted at slow_cold, 0.12 / 0.40 V: straight output lines 2.22 / 2.35 ns; dummies on
   their own diffusion 2.10 / 2.23 ns; latch sources on the outer strips 2.07 / 2.20 ns;
   balanced track orders 2.04 / 2.11 ns; the new core with the split detector 1.76 /
   1.59 ns; evaluate drivers beside the evd devices 1.62 / 1.55 ns; ns pull-down at 8 um
   1.47 / 1.51 ns. x misses its 10 fF target by about 4 fF, because in this row and channel
   style the pair, headers and pre-discharge devices each carry their own tracks.

Lumped junction moved to x
   With x on the outer strips of the pair rows, the end dummies sat on x, and Magic put x's
   whole diffusion a second time on one of them (7.24 um2). Zeroing that entry in a scratch
   copy of the deck took the decision at slow_cold, 0.40 V, from 2.49 to 2.30 ns. Each
   dummy now stands on its own diffusion with every terminal on vdda. Each middle node of
   the trim still carries such a lump (4.11 um2 on one step device a side), because every
   coupling device there has its source and drain on the middle node.

Unequal drain diffusion in a one-row latch
   With the NMOS latch in one row ordered outn, ns, outp, ns, outn, outn had both end strips
   (2.04 um2 against 1.14 um2 of drain). The sources now take the outer and middle strips,
   and the two devices of each latch pair stand side by side, with centroids about 1.8 um
   apart for the NMOS pair.

Equal output totals still shifted the threshold
   With outp and outn within 0.1 fF, the extracted threshold at slow_cold, 0.40 V, sat at
   4.53 mV against 0.59 mV with every wiring capacitor deleted. The outputs coupled
   unequally to moving nets (g1 and g2, ns, xq, evd). Per-array track orders, empty tracks
   and mirrored shared tracks brought every moving partner within 0.08 fF, and the
   threshold moved to -0.03 mV (0.72 mV on the schematic).

Step nodes beside each other
   The ten step nodes first lay on adjacent tracks, 4.7 fF apart. A falling step node pulls
   an unselected neighbour held only by its off device, which then couples into the middle
   node as if selected. Each step track now lies between two static trim controls. ns_copy
   first coupled 8.7 fF into az_b and the trim's ev track 11 fF into tap. Both were moved.

Extracted fingers as separate devices
   Magic writes every finger as its own device, so the extracted comparator with the
   first-cut trim has 155 devices against the schematic's 53, and the typical ramp with 15
   of them had not finished after 25 minutes (against 12 with the schematic) when it was
   stopped. ``make extracted`` therefore merges the fingers that share every terminal, length
   and width into one device with ng fingers, summing their junction areas and perimeters
   as the model card would read them (a zero source area takes the card's default). The
   card gives a multi-finger instance the outer fringe capacitance of one finger only
   (cfrw / ng), where separate fingers each carry their own, about 0.2 fF/um for NMOS and
   0.1 fF/um for PMOS on each side. A single-device operating point showed exactly that
   difference, bias-independent, so the merge adds it back as fixed gate-drain and
   gate-source capacitors. On the decision bench at slow_cold, 0.12 V, the merged netlist
   gave 2.661 ns against 2.658 ns for Magic's own, with the same threshold (1.06 mV), in 28 s
   instead of 52 s (extracted, first-cut trim). Without the fringe capacitors it gave
   2.511 ns, so that term matters. The converter configuration simulates the merged
   netlist; the comparator's own configuration simulates Magic's.

Lumped junction on one device
   Magic puts the whole output node's diffusion (12.7 to 14 um2) on one device whose source
   and drain are the same net, first a trim finger and now an input pair end dummy. It
   appears to be counted a second time and costs about 0.3 ns at slow_cold.

Two layout builds at once
   The landing CI run of commit 42aab7d failed after 6754 s in the faults group: the
   build of trim_bit3_half_weight stopped in the kit's PyCell library with FileNotFoundError
   on /tmp/via_stack_code_pre.py. The library writes each pre-processed PCell module into
   the temporary folder under a fixed name and deletes it after loading, and two planted
   faults rebuild the layout in their own copies at the same time, so one build deleted the
   other's file. ``make layout`` now runs KLayout with TMPDIR set to build/layout/tmp of its
   own tree. Two copies of the tree building the PCells at once then both finished (scratch
   run, both ``make build/layout/pcells.gds`` started together).

Tail bias
---------

The figures in this section come from ``signoff sim`` on a copy of the tree of commit
42aab7d with gear integration (decision and trim benches on the extracted comparator, the
bias on its schematic) and from scratch decks, as marked. The threshold-referenced source
below is a first cut kept outside the product: it misses the 1.25 aim and leaves the trim
step at tt, 0.40 V within 0.05 mV of its limit.

Resistor-fed leg over corners
   The leg gives (vdda - VSG)/R, so the tail carried 1.65 and 2.50 times its slow_cold
   current at tt and fast_hot at the 0.12 V tap, and 2.13 and 3.59 times at 0.40 V (tail
   device current from ev to the cut, read through an ammeter in a scratch copy of the
   decision bench's run deck). The comparator's supply over the same window gave 1.63,
   2.31, 1.98 and 3.12. That supply average carries 47 to 87 uA besides the tail's own
   current, and the extraction renumbers the tail device, so the decision bench prints it
   as supply_to_cut_ua, as the charge bench does, and the current after the cut as
   cut_current_ua; it used to print the latter as tail_current_ua. The tail's own current
   is read on the schematic only (charge bench).

Threshold-referenced source, first sizing
   An NMOS VGS across 100 kohm of rppd, its current mirrored by a weak-inversion PMOS pair
   into the reference device, and a sink of sixteen reference-width devices copying it
   into the tails' diode (two of the tail's fingers). With the tails' diode in the resistor
   branch and 1 um channels, the follower and mirror starved at slow_cold: follow sat at
   1.03 V of 1.08 V, which alone raised the tt ratio from 0.90 to 1.20 (DC, scratch deck).
   A tail at rest carries 1.11 and 0.95 times its slow_cold current at tt and fast_hot
   (DC, bias with one tail, schematic), and the bias draws 17.2 uA at tt.

Slow start after a 1 ns supply ramp
   The ramp lifts the mirror gate with vdda and leaves the loop near zero current, and vbp
   took 130 ns to settle within 5 mV at slow_cold (the leg: 88 ns). A 0.38 pF cmim from the
   mirror gate to vss and 20 kohm of rppd between ref and the sink's gate bring it to 105,
   66 and 62 ns at slow_cold, tt and fast_hot (scratch deck, bias with the 15 tails). A
   0.15/20 um PMOS diode from vbp to follow starts the loop from zero current and leaks
   5 nA once running at fast_hot. A start-up deck (100 us supply ramp, and a start from the
   zero-current state at full supply) gave 16.7, 17.2 and 13.9 uA at slow_cold, tt and
   fast_hot; with the start-up device removed the zero-current run stays at 4 pA at
   slow_cold, while at tt and fast_hot leakage starts the loop within 120 us.

Trim step where the tail fell
   With fourteen sink devices the trim step at tt, 0.40 V was 2.63 mV against 2.6 mV
   (2.49 mV with the leg). Sixteen raise the tails 14% at every corner and give 2.55 mV
   there, 1.94 mV at slow_cold, 0.40 V and 2.52 mV at fast_hot, 0.40 V. decision_time at
   slow_cold is 1.46 and 1.75 ns at 0.12 and 0.40 V.

Tail kick on vbp, not met
   In the decision bench the tail carries 1.46 and 1.52 times its slow_cold current at tt
   and fast_hot at 0.12 V, and 2.02 and 2.50 times at 0.40 V, against 1.25. At ev the
   tails pull vbp down 45, 59 and 82 mV at slow_cold, tt and fast_hot, and vbp recovers
   only about 1 mV/ns, so between decisions it rests 21 to 41 mV above its DC value and
   decides 23 to 42 mV below it. Near weak inversion at tt and fast_hot this puts the tail
   18% and 43% above its DC current, and 10% below it at slow_cold. At 0.40 V the slow_cold
   tail works in triode (69 uA against 120 uA at 0.12 V), which no bias can offset. A
   2.4 pF hold capacitor in place of 0.6 pF (first sizing, fast_hot, 0.12 V) slowed
   settling so that the tail still fell from 185 to 170 uA over the timed cycles; it was
   not kept. The levers left are a lower impedance on vbp during ev, and a trim step that
   keeps its margin where the tail falls.

Phase generator, SR latch and encoder
-------------------------------------

Operating point at slow_cold
   With DC supplies, the phase generator's operating point failed at ss, -40 C, and
   needed source stepping at the other corners, because the Newton solve starts from zero
   on a deep logic chain. The first ramp run at slow_cold failed the same way. Every
   bench now ramps its supplies from 0 V over 1 ns.

Phase sequence too slow
   The first generator put ev's rise at 1.33 ns at tt, with a NOR, a predriver and a
   driver on each line and two clock input stages. az and pd now come from the inverted
   clock through one gate and the driver, the lines are sensed by inverters into NAND
   gates, and the window timer starts on az's fall. ev rises at 1.08 ns at tt.

Ratioed SR latch did not write at slow_cold
   The first SR latch wrote through a differential NMOS pair against a cross-coupled
   latch's PMOS, and failed with a 0.75 V winner at slow_cold (about 0.15 V of overdrive).
   It was replaced by footed, pre-charged sense nodes with weak keepers and a NAND latch.

Reset slower than set
   A reset reached q through qb's gate, which carried the port load, about 0.2 ns slower
   than set at slow_cold. An internal complement node loaded only by the q gate, with qb
   buffered from q, brought the difference to about 0.06 ns.

Encoder too slow at slow_cold
   Seven stages took 0.83 ns from q to d at slow_cold. An active-low one-hot line and a
   NAND4 into NOR ROM with one driver take 0.70 to 0.75 ns.

Phase bench loads
   The phase bench first loaded each line with 15 gates of about 5 fF, but the
   comparator puts 35 fF on smp. The bench now loads each line with the 15 comparators'
   own phase-pin devices and the 15 SR latches' srl devices.

Code valid at 4 ns, open
   With the tracked-gate comparator, ev rises 1.46 ns after the clock edge at slow_cold
   (phase bench), the comparator decides in up to 1.94 ns on the schematic (decision bench)
   and the encoder takes up to 0.75 ns, so d is valid about 4.15 ns after the edge. The
   first cut gave 1.52 ns for ev. The attempts at a faster decision are those listed under
   decision time on the extracted comparator; none reached the 1.6 ns that 4 ns needs.

Calibration logic and bench
---------------------------

Co-simulation hang on wide ports
   ngspice's Icarus bridge hung when a module port was wider than 32 bits, and gave no
   outputs at 40 or 62 bits. gumtik_cal's 60-bit trim port hung the bench at the first
   change of trim. A bench wrapper brings out only comparator 1's four bits.

Co-simulation doubled the time points
   ngspice sets trtol to 1 when XSPICE devices are present, which doubled the accepted
   time points. The calibrate bench sets xtrtol=7, so the comparator is solved with the
   same tolerance as in the offset bench.

Comparison in a let line wrote a file
   ``let finished = ... > half`` was read as output redirection. Every comparison in the
   control blocks uses gt and lt.

done check raced with its edge
   The transient paused when done passed 0.5 V but the check compared it with vdd/2. The
   stop and the check now use the same level.

Calibration too long for CI
   The 31-vote search with the bisection is about 160 cycles, about 6.5 CPU-minutes a
   run. The calibrate bench builds the logic with 3 votes a bit (about 44 cycles, 1.8
   CPU-minutes). The 31-vote sequence runs in the Icarus testbench of the logic only.

Converter
---------

Ramp run time
   The first ramp deck (50 ps steps at reltol=1e-4) took 116 s of CPU for its first
   40 ns at tt, which puts the whole ramp near 37 minutes; that run was stopped. The ramp
   now runs at ngspice's default reltol with 0.2 ns steps and 66 conversions, and it took
   12 minutes at tt (signoff sim, schematic).

Thresholds above their taps
   In the first tt ramp the thresholds sat 5.5 to 15.8 mV above their taps (5 mV ramp
   steps), while one comparator on the offset bench shows a mean of about 1 mV at tt. The
   candidates then were the load of 15 comparators on smp (35 fF each,
   against the 5 fF the phase generator was first sized for) and the tap kick of 15 gates
   of about 40 fF. The cause, found on the tracked-gate comparator, is given under
   Converter thresholds below their taps.

Offsets at slow_cold that are not thresholds
   In the CI run, most offset and calibrate samples at slow_cold ended their bisection at
   +-0.04 mV. The comparator does not decide a small overdrive before srl falls there,
   so the SR latch keeps its old state, and the bisection, pushed back by the steps it can
   decide, closes near zero. The printed sigmas (1.40 and 2.20 mV) are therefore not
   offset figures. The trim sweep shows the same at slow_cold. The benches must print no
   figure when the latch was not written in a step. That check is listed as open.

Model and agreement
-------------------

The model (gumtik/model.py) takes at each corner the ladder's taps from an operating point
with the 10 ohm sources, each trim bit's weight, the half step and the code-8 offset from
the trim bench's set-up at 0.12, 0.26 and 0.40 V, the comparator's noise from .noise, and
the converter's input kick from bisections of the whole converter at taps 1, 8 and 15.

Stop breakpoints read as failures
   The first model bench runner treated every log line with "simulation interrupted" as an
   ngspice failure. A ``stop when`` breakpoint prints that line at each pause, so the trim
   runs were refused after their first step. Only error lines now fail a run.

ngspice start-up file rewritten under a starting run
   Two of three model bench runs at tt (the -40, 27 and 125 C runs of the temperature
   change target) failed their ladder deck with "Unable to find definition of model
   res_rppd": the runner wrote the folder's .spiceinit again as it started each deck, so
   the ladder's ngspice, started a moment before, read it half written and loaded no
   device models. The file is now written once, whole, by a rename.

Noise operating point with the tail cut
   In the first .noise run the operating point had split_b leaked low, so the cut switch
   had opened the tail and the input pair carried no current. That scratch run (schematic,
   tt) gave 50 mV of input-referred noise, which is the noise of an idle pair divided by a
   vanishing gain. A nodeset starts split_b high and cut low, as they are before the
   outputs part, and the deck checks that the tail is on and the latch balanced before it
   reports the estimate. The model bench's noise deck then gave 0.64 mV at tt over 1 kHz to
   2.5 GHz on the extracted comparator (a scratch run of its block simulations).

Bit weights from four codes
   The first model took bit 3 from codes 0 and 8 and bits 0 to 2 as binary parts of the
   step from code 0 to 7, which are the codes the trim bench reports. Against the
   converter's thresholds at tt for the code spread of the agreement bench (a scratch
   ``signoff sim`` of the agreement bench's converter runs), with the kick taken from the
   same run at taps 1, 8 and 15, the model missed by up to 1.81 mV at tap 13 (code 5),
   close to the 2 mV limit, and every tap from 11 to 14 sat 0.9 to 1.8 mV high. The model
   bench now searches codes 0, 1, 2, 4, 8 and 15 and the half step in one transient
   (benches/trim_bits.sp, the trim bench's set-up with seven settings), so each bit has
   its own weight.

Code 0 read first at start-up
   The first weights from that search were each single-bit code against code 0. At
   slow_cold, 0.40 V, they summed to 46.9 mV while code 15 lay 34.3 mV above code 0
   (a scratch ``signoff sim`` of the model bench on the extracted comparator), because
   code 0 sat 4 mV below the line through the other codes. The same deck with code 8
   searched first and code 0 second gave code 0 at -16.06 mV instead of -20.06 mV, with
   codes 1 to 15 and code 8 unchanged (a scratch run, same corner and tap). Code 0 was
   the first setting after start-up, so its search ran while the bias was still settling,
   and a code far from the middle shows the larger trim step of that time, while code 8
   hardly moves. The trim bench and the model's search now take code 8 first, and the
   converter's bisection settles five cycles instead of one before its first step. The
   model still takes a base and four bit weights from codes 1, 2, 4, 8 and 15 and keeps
   code 0's own threshold, so a code 0 off the line would not bend the other codes.

Input kick in the converter
   The converter's thresholds at tt sat 3.7 to 9.5 mV below what the trim bench's
   thresholds at the same codes give, more at the low taps (9.2 mV at tap 1, 4.6 mV at
   tap 15; the same scratch comparison, with the weights described under Code 0 read
   first at start-up). The single-comparator benches drive only one comparator's
   input devices from vin, so they cannot see the other fourteen kick vin through its
   50 ohm source. The model adds the kick as a term per tap, measured by bisecting the
   converter at code 8 on taps 1, 8 and 15 and interpolated between them, in normal
   operation only, since with cal high both inputs sit on the tap. A common kick cancels
   in end-point linearity, so it moves the agreement figure and SNDR, not linearity.

Agreement run time
   The agreement bench's converter bisection (15 taps, 8 steps of one conversion each)
   took 43 minutes of wall time and 127 CPU-minutes in three runs of 41 cycles at tt,
   about 61 s of CPU a cycle (scratch ``signoff sim``). Looser tolerance (reltol=1e-3)
   halved the time but moved tap 8 by 0.5 mV, so the bench keeps reltol=1e-4, and KLU
   gave the same threshold 1.2 times faster. The bench now splits the taps over five runs
   of 25 cycles. Tap 8 bisected alone gave 0.25 mV (one step) more than inside the
   three-tap run, so the result depends on the run's history by about one step.

CI run time
-----------

The first whole CI run (``bash .ci/run`` on a clean clone of commit 825f5ad, 8 cores,
signoff's default parallelism) took 2727 s, about 45 minutes. The offset bench (180 runs
of about 50 s) and the calibrate bench (48 runs of about 2 minutes) take most of it; the
slow_cold ramp (about 25 minutes) runs alongside them.

The whole ``signoff run signoff/gumtik.toml`` on the working tree of commit 19f025c took
2373 s (40 minutes, 242 CPU-minutes) on 8 cores that two other simulation jobs shared for
part of the run. Its five longest runs were the three ramps (the slow_cold ramp about
36 minutes of wall time, tt and fast_hot each under 25) and calibrate runs of 3 to 4
minutes each (48 of them), with offset samples of 25 to 90 s. This misses the 30-minute aim.
The one offset sample went from 48 s to about 25 s of CPU with one cycle a bisection step,
but the calibrate bench (d_cosim with Icarus) still costs about 3.7 CPU-minutes a run.
``bash .ci/run`` then ran whole on a clean clone of commit e1fe47d with the shared lock
beside it and an empty HOME. The sign-off step took 2420 s and failed on one item only: the
pending row for trim_step_max, because that row passes with the first-cut steps, which lie
below its maximum. The row was removed, and ``signoff run signoff/gumtik_cmp.toml`` in the
same clone then ended SIGNOFF OPEN. The converter configuration was not run again after
that change.

The offset, decision, trim and calibrate benches now print at 100 ps instead of 20 ps.
In ngspice the print step also caps the time step, so the quiet parts of each cycle were
solved at 20 ps. On the schematic at tt, 0.12 V, two offset samples gave the same
thresholds (1.03 and 3.53 mV) in 49 s instead of 72 s, and the decision bench at
slow_cold, 0.40 V, gave 1.929 ns against 1.944 ns in 43 s instead of 59 s. The offset
bench also searches 7 steps over +-16 mV (0.25 mV resolution, four times the offset limit)
instead of 10 steps over +-32 mV, which brought one sample to about 18 s of CPU at tt. The
decision bench finds its threshold in 8 steps over +-16 mV and the calibrate bench in 6
steps over +-6 mV. A calibrate run at tt still takes about 90 s, most of it the 26 cycles
of the calibration itself. These figures come from ``signoff sim`` runs on a machine shared
with other simulations, so they carry some spread.

Trapezoidal integration
   The benches ran with method=gear. Each run was rerun by hand with method=trap, all else
   the same (schematic of the blocks around the extracted comparator, ngspice's own
   analysis time, one core each):

   - offset at tt, 0.12 V, sample 1: the same threshold in 25.8 s against 34.0 s. Gear at
     reltol=1e-3 took 15.3 s, but over all 60 samples at tt (signoff sim) it moved 27
     thresholds by 0.25 to 0.75 mV against reltol=1e-4, while reltol=1e-5 gave the
     reltol=1e-4 figures on the three samples that moved most; the threshold benches keep
     reltol=1e-4. Six samples rerun with trap, those three among them, kept their
     thresholds.
   - offset at fast_hot, 0.12 V, all 30 samples (signoff sim): every threshold the same
     as in the CI run on commit b6364ea, sigma 3.78 mV.
   - calibrate at fast_hot, 0.12 V, 8 samples: the same codes, and the same residual in
     7 of 8 (one moved by one bisection step, 0.19 mV).
   - offset and calibrate at slow_cold, both taps (signoff sim): 59 of 60 thresholds the
     same, one 0.25 mV apart; 11 of 16 calibrations the same, four one bisection step
     (0.19 mV) apart, and one took code 9 where gear took code 8 (residual 1.03 against
     -0.28 mV), a sample near the boundary between two codes.
   - decision at slow_cold, 0.40 V: 1.788 ns against 1.778 ns, in 56 s against 79 s.
   - trim at slow_cold, 0.40 V: steps 2.017 and 2.063 mV against 2.008 and 2.125 mV, half
     step 0.55 against 0.50 steps (one bisection step of 0.0625 mV).
   - the model bench's converter bisection at tap 8, tt, 13 cycles: the same threshold
     (-6.625 mV from the tap) in 548 s against 872 s.

   - the ramp at slow_cold: trap stopped at 572.7 ns with a time step too small on vrefh,
     with KLU and without it. Gear with KLU gave the same 67 codes and 1.0729 mW as the CI
     run's gear ramp, in 1983 s of analysis on a machine shared with seven other runs.
   - the ramp at tt with trap and KLU: the same codes, but 1.431 mW against 1.415 mW.
   - the model bench's converter bisections at tap 1 with trap and KLU, slow_cold and
     fast_hot: the same thresholds as the CI run's (-2.625 and -9.875 mV from the tap).

   Every configuration now runs with method=trap reltol=1e-4, and the converter's decks
   (ramp, agreement, and the model bench's bisections, which use the agreement deck) set
   gear with KLU themselves: a converter run that stops on its time step would fail the
   row, and trap stopped one of the two ramps it ran.

Agreement runs split finer, not kept
   Splitting the agreement bench's 15 taps over 8 converter runs of 21 cycles instead of 5
   runs of 29 shortens its longest run by 8 conversions but adds 23 conversions in all. In
   the CI run on commit 00d2462 the model and agreement benches started 63 minutes in and
   ran about 40 processes on 8 cores at once (load average 22 to 25), so the extra
   conversions cost more than the shorter run saved, and the bench is back at 5 runs.

Kick bisections in one run
   The model bench now bisects its three kick taps one after another in one converter run,
   which shares the five settling cycles: 29 conversions against 39 for a run a tap. On the
   tree of commit 6e7a02e (``signoff sim`` of the model bench at each corner, extracted)
   the thresholds came out the same as in single-tap runs or one bisection step (0.25 mV)
   apart where one was at hand, and the model gave 0.148, 0.146 and 0.133 LSB and 24.5,
   25.0 and 23.7 dB at tt, slow_cold and fast_hot, against 0.147, 0.147 and 0.132 LSB and
   24.5, 25.0 and 23.7 dB in the CI run on commit b6364ea.

Waveforms of the decision bench with trapezoidal integration
   The decision bench's run deck at slow_cold, 0.40 V (extracted comparator, the tree of
   commit a0efa3f) was rerun with every phase line, the outputs, x, cut, the gates and vin
   written out. Over the last four cycles az, hdr_b, pd, trk, ev and srl swing from -0.04 V
   to at least 1.10 V of 1.08 V, the outputs split fully (one to -0.02 V, the other with x
   near 0.9 to 1.09 V), and cut rises after q. Both gates are kicked about 110 mV above
   their sources as x rises and are back within a few mV before q. After each step of the
   input source vin rings by about 0.5 mV for about 1 ns, an artefact of trapezoidal
   integration on the ideal step, and is settled well before the next clock edge.
   The charge bench's run deck at tt, 0.26 V, its only point, rerun the same way, gave every
   phase line, the outputs, q and cut from -0.03 V to at least 1.21 V of 1.2 V, with the
   same charge (679 fC) as the printed run.

Order of the runs in CI
   Moving the agreement and model benches ahead of the offset bench in
   signoff/gumtik.toml did not change when they started: in the CI run on commit b6364ea
   the offset, decision and calibrate runs came first, as in the order of the rows in the
   locked limits, and the agreement and model benches, which take longest after the
   slow_cold ramp, started only after them.

SNDR at fast_hot below the stretch goal
   The model bench at fast_hot in the CI run on commit b6364ea gave 23.7 dB, against the
   24 dB stretch goal, with 0.73 mV of noise and the same full-scale sine as at tt
   (24.5 dB). The ladder's source drops put the end thresholds 3.4 mV inside the window
   and the input kick moves the thresholds down, so the end codes are wider than the others
   for a sine over the whole window. That cause was not checked in a separate run. The row
   is a stretch row and gates nothing.

