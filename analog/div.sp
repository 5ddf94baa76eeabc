* Program divider

.include tspc.sp

* logic gates
.subckt shevrin_div_inv vdd vss a y
Xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
.ends

.subckt shevrin_div_nand2 vdd vss a b y
Xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xna y a x vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnb x b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends

.subckt shevrin_div_nor2 vdd vss a b y
Xpa x a vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpb y b x vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xna y a vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnb y b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
.ends

* y = not(a and b or c)
.subckt shevrin_div_aoi21 vdd vss a b c y
Xpa x a vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpb x b vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpc y c x vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xna y a z vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnb z b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnc y c vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
.ends

* y = not(a and b and c)
.subckt shevrin_div_nand3 vdd vss a b c y
Xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xpc y c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xna y a x1 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnb x1 b x2 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnc x2 c vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
.ends

* y = not((a or b) and c)
.subckt shevrin_div_oai21 vdd vss a b c y
Xpa x a vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpb y b x vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpc y c vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xna z a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnb z b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnc y c z vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends

* load decode gates, sized for the slow corner
.subckt shevrin_div_nand2x vdd vss a b y
Xpa y a vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xpb y b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xna y a x vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnb x b vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
.ends

.subckt shevrin_div_oai21x vdd vss a b c y
Xpa x a vdd vdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpb y b x vdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpc y c vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xna z a vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnb z b vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnc y c z vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
.ends

* Tap select: y = not(s1 and a1 or s2 and a2 or s3 and a3)
.subckt shevrin_div_aoi222 vdd vss s1 a1 s2 a2 s3 a3 y
Xps1 x1 s1 vdd vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xpa1 x1 a1 vdd vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xps2 x2 s2 x1 vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xpa2 x2 a2 x1 vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xps3 y s3 x2 vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xpa3 y a3 x2 vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xns1 y s1 z1 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xna1 z1 a1 vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xns2 y s2 z2 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xna2 z2 a2 vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xns3 y s3 z3 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xna3 z3 a3 vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
.ends

* Load-or-shift stage: y = not(s and a or sb and b). It sits in front of every
* counter flop, so it is the only gate between two flops on the fast path.
.subckt shevrin_div_aoi22 vdd vss s a sb b y
Xps x s vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpa x a vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpsb y sb x vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpb y b x vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xns y s z1 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xna z1 a vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnsb y sb z2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnb z2 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends

* transmission-gate multiplexer, y = a when s is high, else b
.subckt shevrin_div_mux2 vdd vss s sb a b y
Xna y s a vss sg13_lv_nmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
Xpa y sb a vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xnb y sb b vss sg13_lv_nmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
Xpb y s b vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
.ends

* static latch, transparent while en is high
.subckt shevrin_div_latch vdd vss en enb d q qb
Xni x en d vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xpi x enb d vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xpq qb x vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnq qb x vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xpo q qb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xno q qb vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnf x enb q vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xpf x en q vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends

* TSPC flop for the counter, sized up from the shared flop so that its
* falling output fits the load decode into one cycle at the slow corner
.subckt shevrin_div_tspcf vdd vss clk d q
Xp1 x1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp2 a clk x1 vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn1 a d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xp3 b clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn2 b a x2 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xn3 x2 clk vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xp4 qb b vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xn4 qb clk x3 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn5 x3 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp5 q qb vdd vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xn6 q qb vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
.ends

* TSPC flop for the load line. It stores the inverted load, which sits high
* for most of the cycle, so neither output glitches in normal counting, and
* its evaluate node serves as the load line itself.
.subckt shevrin_div_tspcl vdd vss clk d q qb
Xp1 x1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp2 a clk x1 vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn1 a d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xp3 b clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn2 b a x2 vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xn3 x2 clk vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xp4 qb b vdd vdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn4 qb clk x3 vss sg13_lv_nmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xn5 x3 b vss vss sg13_lv_nmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xp5 q qb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn6 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends

* Static master-slave flop on complementary clocks. It replaces a TSPC flop
* where the output drives a line that must not glitch: a TSPC flop holding
* a zero pulses its output on every clock edge.
.subckt shevrin_div_msff vdd vss ck ckb d q qb
* master, open while ck is low
Xnm m ckb d vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xpm m ck d vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpmi mb m vdd vdd sg13_lv_pmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u
Xnmi mb m vss vss sg13_lv_nmos w=1.05u l=0.13u ad=0.357p as=0.357p pd=2.78u ps=2.78u
Xpmf mf mb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnmf mf mb vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnmk m ck mf vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xpmk m ckb mf vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
* slave, open while ck is high
Xns qb ck mb vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xps qb ckb mb vdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xpsi q qb vdd vdd sg13_lv_pmos w=2.52u l=0.13u ad=0.857p as=0.857p pd=5.72u ps=5.72u
Xnsi q qb vss vss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xpsf sf q vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnsf sf q vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xnsk qb ckb sf vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xpsk qb ck sf vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xwm m vss cparasitic c=0.5f
Xwq qb vss cparasitic c=1f
.ends

.subckt shevrin_div avdd avss clk rst_n n0 n1 n2 n3 out

* clock buffers
Xpc1 c1 clk avdd avdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xnc1 c1 clk avss avss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpck ck c1 avdd avdd sg13_lv_pmos w=8.0u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xnck ck c1 avss avss sg13_lv_nmos w=4.0u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpckb ckb ck avdd avdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xnckb ckb ck avss avss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xwc1 c1 avss cparasitic c=2f
Xwck ck avss cparasitic c=10f
Xwckb ckb avss cparasitic c=4f

* reset synchroniser
Xsync1 avdd avss ck rst_n sync shevrin_tspc
Xsync2 avdd avss ck sync rst_n run shevrin_tspc_r
Xpr runb run avdd avdd sg13_lv_pmos w=1.68u l=0.13u ad=0.571p as=0.571p pd=4.04u ps=4.04u
Xnr runb run avss avss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xrunwb avdd avss run runwb shevrin_div_inv
Xrunw avdd avss runwb runw shevrin_div_inv

* decode the ratio into a thermometer code, lim_k high when N <= 10 - k
Xlim1 avdd avss n3 n1 lim1 shevrin_div_nand2
Xlim2 avdd avss n1 n0 n3 lim2 shevrin_div_oai21
Xlim3 avdd avss n3 lim3 shevrin_div_inv
Xlim4 avdd avss n1 n0 n3 lim4 shevrin_div_aoi21
Xlim5 avdd avss n3 n1 lim5 shevrin_div_nor2
Xlim1b avdd avss lim1 lim1b shevrin_div_inv
Xlim2b avdd avss lim2 lim2b shevrin_div_inv
Xlim3b avdd avss lim3 lim3b shevrin_div_inv
Xlim4b avdd avss lim4 lim4b shevrin_div_inv
Xlim5b avdd avss lim5 lim5b shevrin_div_inv

* Pick the word loaded into the counter. Running, it loads state 10 - N of
* the ten-state Johnson sequence, so the cycle runs from there to state 9.
* Held in reset, it loads state 13 - N instead, which absorbs the delays:
* the synchroniser takes two edges, N - 4 counting edges bring the counter
* to state 9, the first load falls on the (N - 1)th clock edge after
* release, and the output flop adds the Nth. The first rising edge of out
* therefore comes N clock edges after release for every N.
* Stages 1, 3 and 5 store the inverted state, and the inverting load gate
* in front of stages 2 and 4 takes the inverted word.
Xw1 avdd avss runw runwb lim1 lim3b word1 shevrin_div_mux2
Xw2 avdd avss runw runwb lim2b lim4 word2 shevrin_div_mux2
Xw3 avdd avss runw runwb lim3 lim5b word3 shevrin_div_mux2
Xw4 avdd avss runw runwb lim4b lim1b word4 shevrin_div_mux2
Xw5 avdd avss runw runwb lim5 lim2 word5 shevrin_div_mux2

* Johnson counter, polarity alternating along the chain
Xd1 avdd avss load word1 loadb j5 d1 shevrin_div_aoi22
Xd2 avdd avss load word2 loadb j1 d2 shevrin_div_aoi22
Xd3 avdd avss load word3 loadb j2 d3 shevrin_div_aoi22
Xd4 avdd avss load word4 loadb j3 d4 shevrin_div_aoi22
Xd5 avdd avss load word5 loadb j4 d5 shevrin_div_aoi22
Xj1 avdd avss ck d1 j1 shevrin_div_tspcf
Xj2 avdd avss ck d2 j2 shevrin_div_tspcf
Xj3 avdd avss ck d3 j3 shevrin_div_tspcf
Xj4 avdd avss ck d4 j4 shevrin_div_tspcf
Xj5 avdd avss ck d5 j5 shevrin_div_tspcf

* Decode state 8 and register the load for state 9. The load line is held
* high until the synchroniser's first flop is set, and the decode is gated
* by run, so the held state 8 of N = 5 does not load at once.
Xs8b avdd avss j3 j4 s8b shevrin_div_nand2x
Xnext avdd avss s8b runb sync next shevrin_div_oai21x
Xnextb avdd avss next nextb shevrin_div_inv
Xload avdd avss ck nextb loadb load shevrin_div_tspcl

* Mark the first load after release, the output stays low until then. The
* load is gated by run as well, because the reset of this flop releases
* while the clock is high and would otherwise pass a load seen in reset.
Xstartb avdd avss started startb shevrin_div_inv
Xloadrun avdd avss load run loadrunb shevrin_div_nand2
Xstartd avdd avss startb loadrunb startd shevrin_div_nand2
Xstart avdd avss ck startd run started shevrin_tspc_r

* latch the output tap and the odd flag with every load
Xsel2 avdd avss load loadb lim2 sel2 sel2b shevrin_div_latch
Xsel4 avdd avss load loadb lim4 sel4 sel4b shevrin_div_latch
Xodd avdd avss load loadb n0 odd oddb shevrin_div_latch

* Tap the counter so that out is high for the first half of the cycle:
* state bit 5 inverted for N = 9 and 10, bit 1 for 7 and 8, bit 2 for 5 and
* 6. The select gate inverts, so the retiming flop takes the inverted tap.
Xq1 avdd avss j1 q1 shevrin_div_inv
Xsel78b avdd avss sel2 sel4b sel78b shevrin_div_nand2
Xsel78 avdd avss sel78b sel78 shevrin_div_inv
Xtap avdd avss sel2b j5 sel78 q1 sel4 j2 tapb shevrin_div_aoi222

* Retime the output. The second flop samples the first half a cycle later,
* and for an odd N it holds out high for that extra half cycle, which brings
* the duty to 50%. The rising edge of out always comes from the first flop.
Xretime avdd avss ck ckb tapb highb high shevrin_div_msff
Xhalf avdd avss ckb ck high half halfb shevrin_div_msff
Xext avdd avss half odd started extb shevrin_div_nand3

* Gate both terms with started. In reset the counter holds state 13 - N,
* which for N = 9 sits on the tap, and the second flop would pass it on.
* out = high and started, or half and odd and started
Xpo1 xo highb avdd avdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpo2 out startb xo avdd sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xpo3 out extb avdd avdd sg13_lv_pmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xno1 out highb zo avss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xno2 out startb zo avss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u
Xno3 zo extb avss avss sg13_lv_nmos w=1.26u l=0.13u ad=0.428p as=0.428p pd=3.2u ps=3.2u

* internal wires, estimated
Xwload load avss cparasitic c=3f
Xwloadb loadb avss cparasitic c=3f
Xwj1 j1 avss cparasitic c=1f
Xwj2 j2 avss cparasitic c=1f
Xwj3 j3 avss cparasitic c=1f
Xwj4 j4 avss cparasitic c=1f
Xwj5 j5 avss cparasitic c=1f
Xwd1 d1 avss cparasitic c=0.5f
Xwd2 d2 avss cparasitic c=0.5f
Xwd3 d3 avss cparasitic c=0.5f
Xwd4 d4 avss cparasitic c=0.5f
Xwd5 d5 avss cparasitic c=0.5f
Xwtap tapb avss cparasitic c=1f
Xwhigh highb avss cparasitic c=1f
Xwout out avss cparasitic c=2f
.ends
