* ==============================================================================
* milbo_divider.spice  --  Output divider with regulation, power-good and over-voltage taps
* ==============================================================================

.subckt milbo_divider VOUT TAPPG TAPREG TAPOV VSS

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* 96 equal units of 41.3 kohm, 3.97 Mohm in all. A unit of 56 um2 has 0.6 %
* mismatch sigma, which keeps the tap ratio within 6 mV at VOUT (3 sigma).
* Node nK sits K units above VSS. TAPREG is 29/96, TAPPG 30/96 and TAPOV
* 28/96 of VOUT.
*
* Each unit carries 7.3 fF of body capacitance, 0.7 pF along the string. Left
* on the substrate it makes the taps lag a 2 V/us ramp by about 0.3 V at VOUT,
* and MIM grading capacitors balance it at one cap corner only. 48 units are
* therefore drawn over an n-well tied to VOUT (body VOUT below), spread by
* error diffusion so that the VOUT share of the body capacitance at node nK is
* close to K/96. The string then divides capacitively in its resistive ratio
* with one kind of capacitance, at every corner. The well loads VOUT only.
xr96  VOUT    n95     VOUT rhigh w=1.4u l=40u
xr95  n95     n94     VOUT rhigh w=1.4u l=40u
xr94  n94     n93     VOUT rhigh w=1.4u l=40u
xr93  n93     n92     VOUT rhigh w=1.4u l=40u
xr92  n92     n91     VOUT rhigh w=1.4u l=40u
xr91  n91     n90     VOUT rhigh w=1.4u l=40u
xr90  n90     n89     VOUT rhigh w=1.4u l=40u
xr89  n89     n88     VOUT rhigh w=1.4u l=40u
xr88  n88     n87     VOUT rhigh w=1.4u l=40u
xr87  n87     n86     VSS  rhigh w=1.4u l=40u
xr86  n86     n85     VOUT rhigh w=1.4u l=40u
xr85  n85     n84     VOUT rhigh w=1.4u l=40u
xr84  n84     n83     VOUT rhigh w=1.4u l=40u
xr83  n83     n82     VOUT rhigh w=1.4u l=40u
xr82  n82     n81     VOUT rhigh w=1.4u l=40u
xr81  n81     n80     VOUT rhigh w=1.4u l=40u
xr80  n80     n79     VSS  rhigh w=1.4u l=40u
xr79  n79     n78     VOUT rhigh w=1.4u l=40u
xr78  n78     n77     VOUT rhigh w=1.4u l=40u
xr77  n77     n76     VOUT rhigh w=1.4u l=40u
xr76  n76     n75     VOUT rhigh w=1.4u l=40u
xr75  n75     n74     VSS  rhigh w=1.4u l=40u
xr74  n74     n73     VOUT rhigh w=1.4u l=40u
xr73  n73     n72     VOUT rhigh w=1.4u l=40u
xr72  n72     n71     VOUT rhigh w=1.4u l=40u
xr71  n71     n70     VSS  rhigh w=1.4u l=40u
xr70  n70     n69     VOUT rhigh w=1.4u l=40u
xr69  n69     n68     VOUT rhigh w=1.4u l=40u
xr68  n68     n67     VOUT rhigh w=1.4u l=40u
xr67  n67     n66     VSS  rhigh w=1.4u l=40u
xr66  n66     n65     VOUT rhigh w=1.4u l=40u
xr65  n65     n64     VOUT rhigh w=1.4u l=40u
xr64  n64     n63     VSS  rhigh w=1.4u l=40u
xr63  n63     n62     VOUT rhigh w=1.4u l=40u
xr62  n62     n61     VOUT rhigh w=1.4u l=40u
xr61  n61     n60     VSS  rhigh w=1.4u l=40u
xr60  n60     n59     VOUT rhigh w=1.4u l=40u
xr59  n59     n58     VSS  rhigh w=1.4u l=40u
xr58  n58     n57     VOUT rhigh w=1.4u l=40u
xr57  n57     n56     VOUT rhigh w=1.4u l=40u
xr56  n56     n55     VSS  rhigh w=1.4u l=40u
xr55  n55     n54     VOUT rhigh w=1.4u l=40u
xr54  n54     n53     VSS  rhigh w=1.4u l=40u
xr53  n53     n52     VOUT rhigh w=1.4u l=40u
xr52  n52     n51     VSS  rhigh w=1.4u l=40u
xr51  n51     n50     VOUT rhigh w=1.4u l=40u
xr50  n50     n49     VSS  rhigh w=1.4u l=40u
xr49  n49     n48     VOUT rhigh w=1.4u l=40u
xr48  n48     n47     VSS  rhigh w=1.4u l=40u
xr47  n47     n46     VOUT rhigh w=1.4u l=40u
xr46  n46     n45     VSS  rhigh w=1.4u l=40u
xr45  n45     n44     VOUT rhigh w=1.4u l=40u
xr44  n44     n43     VSS  rhigh w=1.4u l=40u
xr43  n43     n42     VOUT rhigh w=1.4u l=40u
xr42  n42     n41     VSS  rhigh w=1.4u l=40u
xr41  n41     n40     VOUT rhigh w=1.4u l=40u
xr40  n40     n39     VSS  rhigh w=1.4u l=40u
xr39  n39     n38     VSS  rhigh w=1.4u l=40u
xr38  n38     n37     VOUT rhigh w=1.4u l=40u
xr37  n37     n36     VSS  rhigh w=1.4u l=40u
xr36  n36     n35     VOUT rhigh w=1.4u l=40u
xr35  n35     n34     VSS  rhigh w=1.4u l=40u
xr34  n34     n33     VSS  rhigh w=1.4u l=40u
xr33  n33     n32     VOUT rhigh w=1.4u l=40u
xr32  n32     n31     VSS  rhigh w=1.4u l=40u
xr31  n31     TAPPG   VSS  rhigh w=1.4u l=40u
xr30  TAPPG   TAPREG  VOUT rhigh w=1.4u l=40u
xr29  TAPREG  TAPOV   VSS  rhigh w=1.4u l=40u
xr28  TAPOV   n27     VSS  rhigh w=1.4u l=40u
xr27  n27     n26     VSS  rhigh w=1.4u l=40u
xr26  n26     n25     VOUT rhigh w=1.4u l=40u
xr25  n25     n24     VSS  rhigh w=1.4u l=40u
xr24  n24     n23     VSS  rhigh w=1.4u l=40u
xr23  n23     n22     VSS  rhigh w=1.4u l=40u
xr22  n22     n21     VOUT rhigh w=1.4u l=40u
xr21  n21     n20     VSS  rhigh w=1.4u l=40u
xr20  n20     n19     VSS  rhigh w=1.4u l=40u
xr19  n19     n18     VSS  rhigh w=1.4u l=40u
xr18  n18     n17     VSS  rhigh w=1.4u l=40u
xr17  n17     n16     VOUT rhigh w=1.4u l=40u
xr16  n16     n15     VSS  rhigh w=1.4u l=40u
xr15  n15     n14     VSS  rhigh w=1.4u l=40u
xr14  n14     n13     VSS  rhigh w=1.4u l=40u
xr13  n13     n12     VSS  rhigh w=1.4u l=40u
xr12  n12     n11     VSS  rhigh w=1.4u l=40u
xr11  n11     n10     VSS  rhigh w=1.4u l=40u
xr10  n10     n9      VOUT rhigh w=1.4u l=40u
xr9   n9      n8      VSS  rhigh w=1.4u l=40u
xr8   n8      n7      VSS  rhigh w=1.4u l=40u
xr7   n7      n6      VSS  rhigh w=1.4u l=40u
xr6   n6      n5      VSS  rhigh w=1.4u l=40u
xr5   n5      n4      VSS  rhigh w=1.4u l=40u
xr4   n4      n3      VSS  rhigh w=1.4u l=40u
xr3   n3      n2      VSS  rhigh w=1.4u l=40u
xr2   n2      n1      VSS  rhigh w=1.4u l=40u
xr1   n1      VSS     VSS  rhigh w=1.4u l=40u

* ------------------------------------------------------------------------------
* Tap capacitors
* ------------------------------------------------------------------------------
* Each tap holds about 1 pF, so it follows VOUT at once and holds the
* comparator kickback to a 25 mV common-mode bump. The comparator holds an
* equal capacitance on its INN, so the tap total keeps its former value.
* The MIM pair of a tap is split by area in exactly the tap ratio and holds it
* at both cap corners. The fixed loads to VSS (comparator input with its
* kickback dummy, wire, MIM perimeter) do not scale with the cap corner and are
* balanced in the tap ratio by a thick-oxide PMOS from the tap to VOUT (gate on
* the tap, channel and well on VOUT). Its gate capacitance follows process and
* bias as the comparator input does, which a fixed capacitor would not. It is
* inverted above about VOUT = 1 V, and its oxide sees at most 1.5 V.
*
* Note that 1 fF more from a tap to VSS moves the tap error after a 2 V/us ramp
* by about 1.5 mV at VOUT, so the PMOS must be sized again on the extracted
* netlist.
xctop29   TAPREG  VOUT    cap_cmim w=12.755u l=12.755u                ; 246 fF, area 29/96 of the pair
xcbot29   TAPREG  VSS     cap_cmim w=19.385u l=19.385u                ; 567 fF, area 67/96 of the pair
xcomp29   VOUT    TAPREG  VOUT VOUT sg13_hv_pmos w=3.35u l=3.35u ng=1 ; 29/67 of the fixed load, 50 fF inverted
xctop30   TAPPG   VOUT    cap_cmim w=12.885u l=12.885u                ; 251 fF, area 30/96 of the pair
xcbot30   TAPPG   VSS     cap_cmim w=19.11u  l=19.11u                 ; 551 fF, area 66/96 of the pair
xcomp30   VOUT    TAPPG   VOUT VOUT sg13_hv_pmos w=3.43u l=3.43u ng=1 ; 30/66 of the fixed load, 53 fF inverted
xctop28   TAPOV   VOUT    cap_cmim w=12.532u l=12.532u                ; 238 fF, area 28/96 of the pair
xcbot28   TAPOV   VSS     cap_cmim w=19.53u  l=19.53u                 ; 575 fF, area 68/96 of the pair
xcomp28   VOUT    TAPOV   VOUT VOUT sg13_hv_pmos w=3.27u l=3.27u ng=1 ; 28/68 of the fixed load, 48 fF inverted
cwire_reg TAPREG  VSS     15f                                         ; route to comparator, estimate
cwire_pg  TAPPG   VSS     15f                                         ; route to comparator, estimate
cwire_ov  TAPOV   VSS     15f                                         ; route to comparator, estimate
cpar_vout VOUT    VSS     250f                                        ; resistor n-well and bottom plates, estimate

.ends milbo_divider
