.subckt isabo_comparator VDD VSS INA INB SWAP EN PH2 VBN OUT

* control inverters
XMSWAPN SWAPN SWAP VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMSWAPP SWAPN SWAP VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
* long devices give ENN 3.6 to 4.4 ns edges (10-90%) at typical and at sf, 3.6 V, -20 C,
* for the reason given at the strobe
XMENN ENN EN VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMENP ENN EN VDD VDD sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* strobe, high while PH2 is low and EN is high
* long devices give STROBE 3.4 to 4.5 ns edges (10-90%) at typical and at sf, 3.6 V, -20 C.
* With 1.7 ns edges ngspice rejected a time step in which STROBE fell 2.7 V, and the retry
* from the rejected point left the PSP devices at NaN at sf and -20 C.
XMSTP1 STMID ENN VDD VDD sg13_hv_pmos w=1.4u l=2u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMSTP2 STROBE PH2 STMID VDD sg13_hv_pmos w=1.4u l=2u as=0.42p ad=0.42p ps=3.4u pd=3.4u
XMSTN1 STROBE ENN VSS VSS sg13_hv_nmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSTN2 STROBE PH2 VSS VSS sg13_hv_nmos w=0.5u l=5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input swap
* transmission gates, because an NMOS alone stops passing near 2 V
XMSAN INP SWAPN INA VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSAP INP SWAP INA VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSBN INN SWAPN INB VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSBP INN SWAP INB VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMXAN INN SWAP INA VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMXAP INN SWAPN INA VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMXBN INP SWAP INB VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMXBP INP SWAPN INB VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* local bias
* only a small reference device sits on VBN, so the enable edges move little charge there
XMREF REFD VBN VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMREFEN PBIAS EN REFD VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPD PBIAS PBIAS VDD VDD sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPM LBN PBIAS VDD VDD sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMND LBN LBN VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMPOFF PBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNOFF LBN ENN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* preamplifier
* 4 uA tail, sixteen times the local diode
XMTAIL TAIL LBN VSS VSS sg13_hv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* 64 um2 each keeps the pair near 1.2 mV sigma
XMINP PREN INP TAIL VSS sg13_hv_nmos w=32u l=2u as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMINN PREP INN TAIL VSS sg13_hv_nmos w=32u l=2u as=9.6p ad=9.6p ps=64.6u pd=64.6u
* 300 kOhm loads, 0.6 V drop leaves the pair saturated at 2.4 V input and 3.0 V supply
XRLP VDD PREP VSS rppd w=1u l=1150u b=0
XRLN VDD PREN VSS rppd w=1u l=1150u b=0

* regenerative latch
* precharged while STROBE is low, SETN falls when INP is above INN
XMCLK LTAIL STROBE VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMLP XP PREP LTAIL VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMLN XN PREN LTAIL VSS sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMXP SETN RSTN XP VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMXN RSTN SETN XN VSS sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMYP SETN RSTN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMYN RSTN SETN VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPSP SETN STROBE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPSN RSTN STROBE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPXP XP STROBE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPXN XN STROBE VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* a 2 um by 2 um gate on each side, about 19 fF with the node high, slows precharge and
* regeneration of SETN and RSTN to match the strobe. MIM capacitors here stopped the
* operating point in some draws.
XMCSET VSS SETN VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMCRST VSS RSTN VSS VSS sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* latch buffers
* equal inverter loads on SETN and RSTN, because the holding latch inputs change their
* capacitance with its state and would bias the decision toward the previous one
XMBSN SET SETN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMBSP SET SETN VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XMBRN RST RSTN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMBRP RST RSTN VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u

* holding latch
* ENN on the reset side clears Q while EN is low and sets the start state
XMQP1 QM1 RST VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XMQP2 QM2 ENN QM1 VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XMQP3 Q QB QM2 VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XMQN1 Q RST VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMQN2 Q ENN VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMQN3 Q QB VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMBP1 QBM SET VDD VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XMBP2 QB Q QBM VDD sg13_hv_pmos w=2.4u l=0.4u as=0.72p ad=0.72p ps=5.4u pd=5.4u
XMBN1 QB SET VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMBN2 QB Q VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* output
XMOUTN OUT QB VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMOUTP OUT QB VDD VDD sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u

.ends isabo_comparator
