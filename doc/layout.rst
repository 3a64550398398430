TIA core layout
===============

``cpr_tia`` is drawn by ``layout/cpr_tia.py`` with gdstk. Every transistor and resistor segment
is the kit's own Magic generator output: ``make layout`` lists the devices that the netlist
needs (``build/layout/devices.txt``), ``layout/devices.tcl`` writes each one with
``magic::gencell`` into ``build/layout/cells/``, and the script places them and draws every
wire into ``build/layout/cpr_tia.gds``. Sizes are read from ``design/cpr_tia.sp`` on every
build, so a resize never needs a coordinate typed in. Nothing under ``build/`` is committed.

.. image:: cpr_tia_layout.png

The plot is written by ``tools/plot_layout.py`` (``make plots``).

Floorplan
---------

The cell is a stack of rows, 109.9 x 126.1 um (13,852 um2) at the present sizes. From the bottom:

==========  ==============================================================================
Row         Contents
==========  ==============================================================================
tail        dummy, MTC, MT (first half), MB, MF, MT (second half), dummy
pair 1      MP7, dummy, M1 M2 M2 M1, dummy
pair 2      MP8, dummy, M2 M1 M1 M2, dummy (drawn upside down, facing pair 1)
small       MS1, MP1, MP4, M5 M6 M6 M5, MS2, MP5
PMOS        MP2, dummy, M3F M4F M3 M4, M7 MPF, M4 M3 M4F M3F, dummy, MP6, MP3
resistors   RS, Rf and RL groups, each with a dummy segment at both ends
==========  ==============================================================================

The NMOS rows and the resistors sit in substrate tie rings (the two pair rows share one), and
the PMOS row has its own n-well with an n-tap ring. The macro keeps one VSS, and every ring
reaches VSS or VDDA through the routing.

Each device group carries its own metal2 buses. The input pair, the PMOS loads, M7 and MPF
have gate contacts at both ends, with their drain and source buses over the fingers. The other
devices have their gate contacts on one side, and their source and drain strips run on past the
diffusion to two buses beside the device. A metal3 wire drops from each bus, and from each gate
bar, to a metal4 trunk in the channel between two rows. A net that reaches more than one channel
joins its trunks on a metal3 riser just outside the rings of the rows that it passes. The P side
of a differential net rises on the left and the N side on the right, so the two never run side
by side. The channel heights follow from the number of trunks that the pins need, and the
trunks of INP, INN, OUTP, OUTN, FBP, FBN, CMO and CMG keep a free track on either side.

The PMOS loads, M7 and MPF face the small row, so their drains and gates reach the channel
below the n-well alone. CMO and CMG then need no riser at all.

Matched groups
--------------

The input pair is split into four groups per device, with fingers of at most 5 um (the 80 um
devices are drawn as 16 fingers of 5 um each). Pair 1 reads A B B A and pair 2 reads B A A B,
which gives a common centroid in both axes. A dummy finger with every terminal on VSS ends
each row. The sources of all groups in a row share one metal2 strip. The two rows face each
other, so the drains and both gate bars of every group reach the channel between them, and
INP, INN, OUTP (pair side) and OUTN (pair side) each get one trunk there. The top and bottom
gate bars of a group meet on one metal3 wire in the gap beside it. The input parking switches
(MP7, MP8) sit at the left end of the pair rows on the inputs that they park.

The PMOS loads are mirrored about M7 and MPF, so each device of a side pair has one group on
either side of the centre. An odd finger count (M3F and M4F have 15, M3 and M4 have 5) puts one finger more in
the left group of both sides. M5 and M6 are interdigitated (M5 M6 M6 M5) at the centre of the row
under M7.

Each resistor is split into equal segments in series: Rf into 2 of 9.65 um, RS into 4 of
7.25 um and RL into 6 of 7 um (1.41 um wide). The two sides alternate A B B A (A B B A A B B A
for four), and every segment of a group is parallel and of the same length. Links between the
segments of a string run on metal2 over the heads, alternating top and bottom, so that both
ends of a string land on the bottom heads. The dummy segments have both heads shorted and tied
to VSS.

The segment count is worked out from the length (at most 10 um of body per segment), and LVS
requires the segments to add up to the schematic's length within 1%. Note that every extra
segment adds one more head to the kit model (about 220 ohm plus 0.25 um of body, 277 ohm in
all at tt), so the drawn Rf is about 6% above the single schematic device. With the earlier 4.4 kOhm Rf
split the same way on the schematic, core_ac at ss_hot dropped from 284 to 273 MHz and Zt rose
by 0.5 dB.

Gate resistance of the input devices
------------------------------------

The gate resistance of M1 (and M2) follows from the drawn geometry and the kit's poly figures
(``libs.tech/ngspice/r+c``): poly sheet resistance 48.2 ohm/sq typical and 55.8 ohm/sq in the
high-resistance corner, one poly contact per finger end at 145 ohm typical and 243 ohm high, and
one li-to-metal1 contact at 9.3 and 22.6 ohm.

=====================================================  ===========  ===========
Part, per finger                                        typical      high
=====================================================  ===========  ===========
Gate poly, 5 um by 0.3 um, contacted at both ends       67 ohm       77 ohm
(R/12 of 803 and 930 ohm end to end)
Poly from the diffusion edge to the contact (0.87 sq)   42 ohm       49 ohm
per end
Poly contact and li contact, per end                    155 ohm      266 ohm
Both ends in parallel                                   98 ohm       157 ohm
Finger total                                            165 ohm      235 ohm
Device, 16 fingers in parallel                          10.3 ohm     14.7 ohm
=====================================================  ===========  ===========

The metal1 gate bars and the metal3 wire that joins them add well under 1 ohm. The device
stays below the 20 ohm limit of review finding R11 at the high corner. A wider resize keeps
the fingers at 5 um or less (a 240 um device is drawn as 64 fingers of 3.75 um), which only
lowers the figure.

Wiring capacitance
------------------

The extraction is capacitance only (``signoff extract signoff/tia_core.toml cpr_tia``). The
figures below add every capacitor that Magic puts on the port net in
``build/extracted/cpr_tia.spice``, to ground and to other nets, for the layout at the present
sizes. They include the coupling between the source and drain strips inside the fingered
devices, which is most of what OUTP and OUTN carry.

=======  ===========  ===========  ===========
Net      Total (fF)   To VSS (fF)  Budget (fF)
=======  ===========  ===========  ===========
INP      21.4         8.5          25
INN      21.2         9.5          25
OUTP     73.8         16.1         30
OUTN     76.9         17.7         30
FBP      16.0         6.0
FBN      18.2         6.5
CMO      14.6         3.4
CMG      18.8         1.1
VMID     2.4          1.0
AGC      8.2          5.1
IB       173.1        102.1
PDA      15.0         10.3
PDB      12.3         1.3
=======  ===========  ===========  ===========

The inputs are inside their budgets. OUTP and OUTN are not: about 29 fF of each output is the
coupling inside the fingered pair and loads (mostly to the tail node and to VDDA), which the
budget did not foresee. The receiver rows are judged on this extraction, and they hold with
it (see the README). The whole cell carries 835 fF of wiring (``cpr_tia.wiring_fF``), most of
it on IB, which spans the 80-finger tail.

What was run
------------

``signoff run signoff/tia_core.toml`` on commit 231191a ends SIGNOFF PASS: lock, DRC (KLayout
deck and Magic full rules, zero errors), LVS (matched), extraction, both rows (bw_3db and
core_psrr) at the four corners of that configuration, and the planted fault. The table gives
``core_ac`` on the extracted core from that run, and on its schematic from ``signoff sim
signoff/tia_core.toml core_ac --schematic`` on the same commit.

=========  ===========  ===========  ==============  ==============  ==============
Corner     bw_3db_mhz   bw_3db_mhz   psrr_100meg_db  psrr_100meg_db  offset_dark_mv
           extracted    schematic    extracted       schematic       extracted
=========  ===========  ===========  ==============  ==============  ==============
tt         350.8        386.6        54.06           73.74           0.00001
ss_cold    328.2        369.3        53.85           73.85           0.00001
ss_hot     293.7        324.7        53.48           73.89           0.00003
ff_hot     365.7        392.5        54.83           73.81           0.00002
=========  ===========  ===========  ==============  ==============  ==============

The limits are 250 MHz and 20 dB. The core loses about 10 % of its bandwidth to the layout. On
the earlier sizes about 4 % of it was the split Rf and the rest wiring.

Supply rejection
----------------

The second row, core_psrr, puts a ripple on VDDA and reads it over the differential output at
100 MHz, with both photodiodes dark. Every block of the bench that hangs on VDDA (cpr_bias,
cpr_tia and the cpr_la_stage load) sees the ripple. The diode supply that D2 returns to is a
separate bench supply and stays clean, because D2's 1.48 pF would couple its ripple straight into
INN. A symmetric core turns the ripple into common mode only (each output moves by about half the
ripple at tt), so the differential part measures how far the two drawn halves differ. At 20 dB,
10 mV of ripple moves the output by at most 1 mV, about 1 % of the 94 mV pp that 10 uA pp gives
the core at tt.

The schematic's 73.8 dB is a floor set by the bench: D2 returns through the 0.5 ohm of the diode
supply while D1 returns to VSS directly, and with that resistor taken out the schematic reads
181 dB. The extraction brings the figure down to about 54 dB, so the drawn nets and devices set
it. The row replaced the dark offset (``offset_dark_mv``, still printed), which reads the DC
operating point. A capacitance-only extraction changes nothing there, so no drawing asymmetry
could move it.

To see that the row can move, one element was added to the extracted ``cpr_tia`` in copies of
the run folders of the sign-off run above, and each deck was run again in ngspice. These copies
are not part of any configuration.

==============================================  =======  =======  =======  =======
Extracted core with                             tt       ss_cold  ss_hot   ff_hot
==============================================  =======  =======  =======  =======
nothing added                                   54.06    53.85    53.48    54.83
20 fF from OUTP to VSS                          51.01    48.45    47.77    53.57
20 fF from OUTN to VSS                          46.52    44.93    44.39    48.11
M3F (fixed load on OUTP) 3 % wider              44.32    43.01    42.56    45.77
M4F (fixed load on OUTN) 3 % wider              51.78    49.52    48.57    53.19
==============================================  =======  =======  =======  =======

The figures are psrr_100meg_db in dB. The same changes move bw_3db_mhz by at most 0.4 %. At
tt, 20 fF from OUTP to VDDA reads 46.44 dB and from OUTN to VDDA 55.94 dB, and M3F reads 49.58,
36.04 and 27.44 dB at 1, 10 and 30 % wider. The row comes near its limit only with a gross slip,
such as 500 fF from OUTN to VSS at tt (20.74 dB), which also takes the bandwidth to 274 MHz.

The planted fault (``tests/faults/rf_on_other_output.patch``) lands the first end of each
resistor string on the other side's node, and LVS reports the mismatch.

The receiver configuration simulates this extraction in every row; the README compares its
figures with the schematic's. There the CMFB keeps at least 63.8 degrees and the TIA loop at
least 64.3 degrees at the five corners.

The script was also built once each from resized copies of the netlist (the pair and tail 1.5
times wider with Rf 10 % longer, and the pair at 48 fingers, the tail at 132, the loads at 11
and 6 fingers with Rf 10 % longer, one parking switch removed and one added), and each passed
DRC and LVS. They were not simulated.
