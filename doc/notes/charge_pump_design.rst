Charge pump
===========

The charge pump steers two constant currents. An UP source of PMOS legs and a
DOWN sink of NMOS legs conduct all the time, and a pair of switches under each
of them sends the current either to vctrl or to a dummy node. A follower
amplifier holds the dummy node at vctrl, so the switch nodes stay at the same
voltage whichever way the current goes, and no charge is shared when a pulse
starts or ends. With en low, every steering switch opens and two park devices
take both currents into the dummy node, so vctrl sees no current whatever up
and down do.

=======  =========  ==================================================
Port     Direction  Function
=======  =========  ==================================================
vdd      supply     1.8 V
vss      supply     ground
up       input      UP current to vctrl while high
up_b     input      complement of up
down     input      DOWN current from vctrl while high
down_b   input      complement of down
ibias    input      10 uA sourced by the bias block
icp0     input      code bit, 1 unit
icp1     input      code bit, 2 units
icp2     input      code bit, 4 units
icp3     input      code bit, 8 units
en       input      hold_b, low parks both currents in the dummy node
vctrl    output     loop filter node
=======  =========  ==================================================

The pump current is icp x 4 uA in each direction. The logic uses codes 5 to
15, which give 20 to 60 uA.

Legs and references
-------------------

A unit leg carries 4 uA. The NMOS cell is a source device of w 8 um and l 2 um
in four fingers under a cascode of w 4 um and l 0.5 um, and the PMOS cell is a
source device of w 32 um and l 2 um in eight fingers under a cascode of w 16 um
and l 0.5 um. Both source devices run at the same overdrive, and the cascode
gate lines hold their drains 0.12 to 0.19 V from the rail at every corner.
The DOWN sink has 15 NMOS cells and the UP source 15 PMOS cells, wired as legs
of 1, 2, 4 and 8 cells to icp0 to icp3.

ibias flows into a low-voltage cascode diode of 2.5 NMOS cells (ten 2 um
fingers). Two NMOS cells from it feed a PMOS low-voltage cascode diode of two
PMOS cells, which sets the gate line of the UP legs. Every current device uses
2 um (NMOS) or 4 um (PMOS) fingers, because the kit bins its models on finger
width (charge_pump_finger_bins). The cascode gate lines, vcn and vcp, come from
plain mirrors of ibias, so that they do not depend on the cascoded reference
that they bias (charge_pump_bias_startup).

A leg is selected on its cascode gate, which is switched between vcn (or vcp)
and the rail. The source gate lines never move with the code.

Steering and parking
--------------------

=================  ==============================  ===========================
Switch             Device                          Gate
=================  ==============================  ===========================
UP to vctrl        PMOS, w 12 um, l 0.15 um        NAND(up, en)
UP to dummy        PMOS, w 12 um, l 0.15 um        NAND(up_b, en)
UP park            PMOS, w 1 um, l 0.15 um         en
DOWN to vctrl      NMOS, w 4 um, l 0.15 um         NOR(down_b, en_b)
DOWN to dummy      NMOS, w 4 um, l 0.15 um         NOR(down, en_b)
DOWN park          NMOS, w 0.5 um, l 0.15 um       en_b
=================  ==============================  ===========================

The NAND gates fall fast and rise slowly, and the NOR gates rise fast and fall
slowly, so that both switches of a pair conduct while their gates cross and
the switch node never floats.

Dummy follower
--------------

The follower is two five-transistor amplifiers in parallel, an NMOS pair
(w 24 um, l 0.5 um, 8 uA tail) for the upper part of the window and a PMOS
pair (w 32 um, l 0.5 um, 8 uA tail) for the lower part. Their outputs and
their inverting inputs are the dummy node, and their non-inverting inputs are
vctrl. The NMOS pair's loads have a low gate voltage (w 32 um, l 0.5 um), which
keeps the pair saturated up to about vdd - 0.4 V. Two MIM capacitors of 1.25
pF hold the dummy node while one current is steered away during a phase
error.

The follower's error matters more than its speed, because each millivolt
between dummy and vctrl moves the static phase error by roughly 1 ps at
icp = 14. The follower also has to carry the difference of the UP and DOWN
currents whenever both sit in the dummy node, and its transconductance turns
that difference into an offset (charge_pump_dummy_offset). With both currents
steered to the dummy node, the offset stays within 11 mV over the window at
tt, ss, ff and both crossings (pfdcp_dc, schematic).

The pump presents 66 to 96 fF at vctrl with both currents in the dummy node
(pfdcp_dc, schematic, every corner), mostly the follower's input gates
(charge_pump_vctrl_load). With UP steered to vctrl at the top of the window,
its switch node brings this to 179 to 201 fF.

Results
-------

The figures come from the schematic, with junction areas and wire loads.
pfdcp_dc holds vctrl at five points of the window (0.5 V to vdd - 0.5 V) with
static inputs and was run by hand at the corner's models. The mismatch is
(UP - DOWN) over their mean.

==================  ======  ======  ======  ======  ===============
Corner              icp 5   icp 8   icp 14  icp 15  Mismatch over
                    uA      uA      uA      uA      window, %
==================  ======  ======  ======  ======  ===============
tt                  20.0    32.0    56.0    60.0    -0.24 to 0.06
ss                  19.9    31.9    55.8    59.7    -0.12 to 0.13
ff                  20.1    32.2    56.3    60.3    -0.39 to 0.06
ss, -40 C           19.8    31.7    55.4    59.4    -0.43 to -0.21
ff, 125 C, 1.71 V   20.1    32.2    56.3    60.3    0.01 to 0.79
==================  ======  ======  ======  ======  ===============

The currents are UP at the centre of the window, and the mismatch range covers
all four codes.

pfdcp runs pfd, charge_pump and loop_filter at icp = 14 with 50 MHz on both
inputs. The nominal rows were run by hand, the sample rows by ``signoff sim``
with 10 samples (50 values each). The limit is 150 ps either way. The DC
mismatch comes from a second pump in the deck, which is a sample of its own
under mismatch. Power is that of the pfd and the pump at the centre of the
window, with the 10 uA of ibias counted in the bias block.

==================  ==============  ==============  ============  ========
Corner              Phase error     Phase error     DC mismatch   Power
                    nominal, ps     10 samples, ps  10 samples %  uW
==================  ==============  ==============  ============  ========
tt                  4.1 to 10.2     -29.8 to 37.2   -1.2 to 2.2   192
ss                  -0.4 to 9.4     -29.8 to 41.9   -0.9 to 1.9   189
ff                  1.7 to 11.7     -25.7 to 38.8   -1.5 to 2.6   201
ss, -40 C           0.8 to 11.4     -41.8 to 32.6   -1.6 to 2.3   173
ff, 125 C, 1.71 V   -7.1 to 8.0     -28.2 to 34.0   -0.8 to 2.5   196
==================  ==============  ==============  ============  ========

pfdcp_hold runs the loop's precharge for 2 us: hold high, en low, ref at
50 MHz and fb at 45 MHz, with the filter's divider holding vctrl near vdd/2.
A second copy leaves its pfd running, so that up and down toggle, with en low.
The runs are by ``signoff sim`` at each corner.

=======  ===============  =================  ==============
Corner   hold_drift_mv    parked_drift_mv    Pump supply uA
=======  ===============  =================  ==============
tt       2.0e-8           6.6e-5             83.5
ss       3.4e-9           6.2e-5             87.0
ff       2.4e-8           6.5e-5             82.4
=======  ===============  =================  ==============

A copy of pfdcp_hold with the pfd running and en high, as in the plan before
the review, moved vctrl by 328 mV at tt.

Testbenches
-----------

pfdcp holds vctrl at each window point with a voltage source and reads the
charge of each reference cycle as the integral of that source's current. One
transient per point runs a warm-up cycle and then four cycles with fb about
80 and 30 ps early and 30 and 80 ps late. The offsets are measured at the pfd's
pins. The two early points give the line of the DOWN side and the two late
points the line of the UP side, and the static phase error is the zero of
whichever line holds there. The reset pulse, the output skew and the power
come from the warm-up cycle at the centre point. A 25 ps time step keeps the
charge integral within 0.2 ps of a 10 ps step. A 50 ps step read 4.7 ps high at
tt. One sample takes about 35 s.

pfdcp_hold takes about 45 s and pfdcp_dc about 6 s at tt.
