.subckt isabo_bias_master VDD VSS IREF STBYH BIAS

* standby control
xinvn stbyl STBYH VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xinvp stbyl STBYH VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* reference diode and a four-times mirror; their mismatch moves every column
* alike, so they are large (about 1% sigma), and long, so the drains' difference
* (about 0.7 V) moves the ratio little
xn1 IREF IREF VSS VSS sg13_hv_nmos w=4u l=16u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xn2 BIAS IREF VSS VSS sg13_hv_nmos w=16u l=16u ng=4 as=2.7p ad=2.7p ps=20u pd=20u

* the bias line's diode, four column sources in parallel; 4 uA pulls the line
* down from VDD after standby four times faster than 1 uA
xp1 BIAS BIAS VDD VDD sg13_hv_pmos w=4u l=10u ng=4 as=0.7p ad=0.7p ps=6u pd=6u

* standby: the reference is shunted to VSS and the line pulled to VDD, so every
* column source is off; the reference keeps flowing through xsn
xsn IREF STBYH VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xsp BIAS stbyl VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.7u pd=2.7u

xwire1 stbyl VSS cparasitic c=2f
xwire2 IREF VSS cparasitic c=5f
.ends isabo_bias_master
