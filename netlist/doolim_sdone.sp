* Doolim sense-done detector

* A column has resolved once one of its sense amplifier's two NOR outputs is high.
* SD0 rises when every even column has resolved, SD1 when every odd column has.
.subckt doolim_sdone OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 OUT11 OUT12 OUT13 OUT14 OUT15
+ OUTB0 OUTB1 OUTB2 OUTB3 OUTB4 OUTB5 OUTB6 OUTB7 OUTB8 OUTB9 OUTB10 OUTB11 OUTB12 OUTB13 OUTB14 OUTB15
+ SD0 SD1 VDD VSS

* Unresolved columns
Xu0 OUT0 OUTB0 U0 VDD VSS doolim_nor2
Xu1 OUT1 OUTB1 U1 VDD VSS doolim_nor2
Xu2 OUT2 OUTB2 U2 VDD VSS doolim_nor2
Xu3 OUT3 OUTB3 U3 VDD VSS doolim_nor2
Xu4 OUT4 OUTB4 U4 VDD VSS doolim_nor2
Xu5 OUT5 OUTB5 U5 VDD VSS doolim_nor2
Xu6 OUT6 OUTB6 U6 VDD VSS doolim_nor2
Xu7 OUT7 OUTB7 U7 VDD VSS doolim_nor2
Xu8 OUT8 OUTB8 U8 VDD VSS doolim_nor2
Xu9 OUT9 OUTB9 U9 VDD VSS doolim_nor2
Xu10 OUT10 OUTB10 U10 VDD VSS doolim_nor2
Xu11 OUT11 OUTB11 U11 VDD VSS doolim_nor2
Xu12 OUT12 OUTB12 U12 VDD VSS doolim_nor2
Xu13 OUT13 OUTB13 U13 VDD VSS doolim_nor2
Xu14 OUT14 OUTB14 U14 VDD VSS doolim_nor2
Xu15 OUT15 OUTB15 U15 VDD VSS doolim_nor2

* Even columns
Xe0 U0 U2 E0 VDD VSS doolim_nor2
Xe1 U4 U6 E1 VDD VSS doolim_nor2
Xe2 U8 U10 E2 VDD VSS doolim_nor2
Xe3 U12 U14 E3 VDD VSS doolim_nor2
Xe4 E0 E1 E4 VDD VSS doolim_nand2
Xe5 E2 E3 E5 VDD VSS doolim_nand2
Xe6 E4 E5 SD0 VDD VSS doolim_nor2

* Odd columns
Xo0 U1 U3 O0 VDD VSS doolim_nor2
Xo1 U5 U7 O1 VDD VSS doolim_nor2
Xo2 U9 U11 O2 VDD VSS doolim_nor2
Xo3 U13 U15 O3 VDD VSS doolim_nor2
Xo4 O0 O1 O4 VDD VSS doolim_nand2
Xo5 O2 O3 O5 VDD VSS doolim_nand2
Xo6 O4 O5 SD1 VDD VSS doolim_nor2

.ends doolim_sdone
