* ==============================================================================
* milbo_divider.spice  --  Output divider with regulation and power-good taps
* ==============================================================================

.subckt milbo_divider VOUT TAPPG TAPREG VSS

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* 96 equal units of 41.3 kohm, 3.97 Mohm in all. A unit of 56 um2 has 0.6 %
* mismatch sigma, which keeps the tap ratio within 6 mV at VOUT (3 sigma).
* Node nK sits K units above VSS. TAPREG is 29/96 and TAPPG 30/96 of VOUT.
xr96  VOUT    n95     VSS  rhigh w=1.4u l=40u
xr95  n95     n94     VSS  rhigh w=1.4u l=40u
xr94  n94     n93     VSS  rhigh w=1.4u l=40u
xr93  n93     n92     VSS  rhigh w=1.4u l=40u
xr92  n92     n91     VSS  rhigh w=1.4u l=40u
xr91  n91     n90     VSS  rhigh w=1.4u l=40u
xr90  n90     n89     VSS  rhigh w=1.4u l=40u
xr89  n89     n88     VSS  rhigh w=1.4u l=40u
xr88  n88     n87     VSS  rhigh w=1.4u l=40u
xr87  n87     n86     VSS  rhigh w=1.4u l=40u
xr86  n86     n85     VSS  rhigh w=1.4u l=40u
xr85  n85     n84     VSS  rhigh w=1.4u l=40u
xr84  n84     n83     VSS  rhigh w=1.4u l=40u
xr83  n83     n82     VSS  rhigh w=1.4u l=40u
xr82  n82     n81     VSS  rhigh w=1.4u l=40u
xr81  n81     n80     VSS  rhigh w=1.4u l=40u
xr80  n80     n79     VSS  rhigh w=1.4u l=40u
xr79  n79     n78     VSS  rhigh w=1.4u l=40u
xr78  n78     n77     VSS  rhigh w=1.4u l=40u
xr77  n77     n76     VSS  rhigh w=1.4u l=40u
xr76  n76     n75     VSS  rhigh w=1.4u l=40u
xr75  n75     n74     VSS  rhigh w=1.4u l=40u
xr74  n74     n73     VSS  rhigh w=1.4u l=40u
xr73  n73     n72     VSS  rhigh w=1.4u l=40u
xr72  n72     n71     VSS  rhigh w=1.4u l=40u
xr71  n71     n70     VSS  rhigh w=1.4u l=40u
xr70  n70     n69     VSS  rhigh w=1.4u l=40u
xr69  n69     n68     VSS  rhigh w=1.4u l=40u
xr68  n68     n67     VSS  rhigh w=1.4u l=40u
xr67  n67     n66     VSS  rhigh w=1.4u l=40u
xr66  n66     n65     VSS  rhigh w=1.4u l=40u
xr65  n65     n64     VSS  rhigh w=1.4u l=40u
xr64  n64     n63     VSS  rhigh w=1.4u l=40u
xr63  n63     n62     VSS  rhigh w=1.4u l=40u
xr62  n62     n61     VSS  rhigh w=1.4u l=40u
xr61  n61     n60     VSS  rhigh w=1.4u l=40u
xr60  n60     n59     VSS  rhigh w=1.4u l=40u
xr59  n59     n58     VSS  rhigh w=1.4u l=40u
xr58  n58     n57     VSS  rhigh w=1.4u l=40u
xr57  n57     n56     VSS  rhigh w=1.4u l=40u
xr56  n56     n55     VSS  rhigh w=1.4u l=40u
xr55  n55     n54     VSS  rhigh w=1.4u l=40u
xr54  n54     n53     VSS  rhigh w=1.4u l=40u
xr53  n53     n52     VSS  rhigh w=1.4u l=40u
xr52  n52     n51     VSS  rhigh w=1.4u l=40u
xr51  n51     n50     VSS  rhigh w=1.4u l=40u
xr50  n50     n49     VSS  rhigh w=1.4u l=40u
xr49  n49     n48     VSS  rhigh w=1.4u l=40u
xr48  n48     n47     VSS  rhigh w=1.4u l=40u
xr47  n47     n46     VSS  rhigh w=1.4u l=40u
xr46  n46     n45     VSS  rhigh w=1.4u l=40u
xr45  n45     n44     VSS  rhigh w=1.4u l=40u
xr44  n44     n43     VSS  rhigh w=1.4u l=40u
xr43  n43     n42     VSS  rhigh w=1.4u l=40u
xr42  n42     n41     VSS  rhigh w=1.4u l=40u
xr41  n41     n40     VSS  rhigh w=1.4u l=40u
xr40  n40     n39     VSS  rhigh w=1.4u l=40u
xr39  n39     n38     VSS  rhigh w=1.4u l=40u
xr38  n38     n37     VSS  rhigh w=1.4u l=40u
xr37  n37     n36     VSS  rhigh w=1.4u l=40u
xr36  n36     n35     VSS  rhigh w=1.4u l=40u
xr35  n35     n34     VSS  rhigh w=1.4u l=40u
xr34  n34     n33     VSS  rhigh w=1.4u l=40u
xr33  n33     n32     VSS  rhigh w=1.4u l=40u
xr32  n32     n31     VSS  rhigh w=1.4u l=40u
xr31  n31     TAPPG   VSS  rhigh w=1.4u l=40u
xr30  TAPPG   TAPREG  VSS  rhigh w=1.4u l=40u
xr29  TAPREG  n28     VSS  rhigh w=1.4u l=40u
xr28  n28     n27     VSS  rhigh w=1.4u l=40u
xr27  n27     n26     VSS  rhigh w=1.4u l=40u
xr26  n26     n25     VSS  rhigh w=1.4u l=40u
xr25  n25     n24     VSS  rhigh w=1.4u l=40u
xr24  n24     n23     VSS  rhigh w=1.4u l=40u
xr23  n23     n22     VSS  rhigh w=1.4u l=40u
xr22  n22     n21     VSS  rhigh w=1.4u l=40u
xr21  n21     n20     VSS  rhigh w=1.4u l=40u
xr20  n20     n19     VSS  rhigh w=1.4u l=40u
xr19  n19     n18     VSS  rhigh w=1.4u l=40u
xr18  n18     n17     VSS  rhigh w=1.4u l=40u
xr17  n17     n16     VSS  rhigh w=1.4u l=40u
xr16  n16     n15     VSS  rhigh w=1.4u l=40u
xr15  n15     n14     VSS  rhigh w=1.4u l=40u
xr14  n14     n13     VSS  rhigh w=1.4u l=40u
xr13  n13     n12     VSS  rhigh w=1.4u l=40u
xr12  n12     n11     VSS  rhigh w=1.4u l=40u
xr11  n11     n10     VSS  rhigh w=1.4u l=40u
xr10  n10     n9      VSS  rhigh w=1.4u l=40u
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
* Each tap holds 1 pF split in its own ratio, so it follows VOUT at once and
* holds the comparator kickback to a 25 mV common-mode bump. The capacitor to
* VSS is reduced by the comparator input (100 fF), the wire and the rhigh bodies
* beside the tap. The comparator holds an equal capacitance on its INN.
xctop29   TAPREG  VOUT    cap_cmim w=14.14u l=14.14u     ; 302 fF
xcbot29   TAPREG  VSS     cap_cmim w=19.29u l=19.29u     ; 561 fF
xctop30   TAPPG   VOUT    cap_cmim w=14.38u l=14.38u     ; 312 fF
xcbot30   TAPPG   VSS     cap_cmim w=18.92u l=18.92u     ; 540 fF
cwire_reg TAPREG  VSS     15f                            ; route to comparator, estimate
cwire_pg  TAPPG   VSS     15f                            ; route to comparator, estimate

* ------------------------------------------------------------------------------
* Grading capacitors
* ------------------------------------------------------------------------------
* The rhigh bodies hold 7.3 fF a unit to the substrate. Left alone they make a
* tap lag a VOUT step by up to 18 % for a microsecond. Every eighth node gets a
* capacitor from VOUT that supplies the body charge of its segment
* (C = Cbody x / (1 - x) at fraction x), so 10 ns after a VOUT step a tap is
* within 2.5 % of its final value. Nodes above n70 are left out because their
* correction would cost more capacitance than it gains.
xcgr8     n8      VOUT    cap_cmim w=1.82u l=1.82u       ; 5 fF
xcgr16    n16     VOUT    cap_cmim w=2.73u l=2.73u       ; 12 fF
xcgr24    n24     VOUT    cap_cmim w=3.19u l=3.19u       ; 16 fF
xcgr38    n38     VOUT    cap_cmim w=4.98u l=4.98u       ; 38 fF
xcgr46    n46     VOUT    cap_cmim w=5.92u l=5.92u       ; 53 fF
xcgr54    n54     VOUT    cap_cmim w=7.00u l=7.00u       ; 75 fF
xcgr62    n62     VOUT    cap_cmim w=8.35u l=8.35u       ; 106 fF
xcgr70    n70     VOUT    cap_cmim w=14.83u l=14.83u     ; 332 fF
cpar_vout VOUT    VSS     25f                            ; capacitor bottom plates, estimate

.ends milbo_divider
