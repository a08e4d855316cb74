* ==============================================================================
* channel.sp  --  biela-track channel: analog core and logic boundary
* ==============================================================================

.include subsar.sp

.subckt channel vdd vss vinp vinn vref clk
+ en_r en_s sel_a sel_b clr_a clr_b en_a en_b
+ ptr_a6 ptr_a5 ptr_a4 ptr_a3 ptr_a2 ptr_a1 ptr_a0
+ ptr_b6 ptr_b5 ptr_b4 ptr_b3 ptr_b2 ptr_b1 ptr_b0
+ bits_a6 bits_a5 bits_a4 bits_a3 bits_a2 bits_a1
+ bits_b6 bits_b5 bits_b4 bits_b3 bits_b2 bits_b1 held_a held_b
+ dout_in6 dout_in5 dout_in4 dout_in3 dout_in2 dout_in1 dout_in0 dvalid_in
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* One kit buffer drives the follower's phase gates and both comparators, about
* 0.1 pF of gates. A buf_4 left a falling edge of about 0.3 ns at ss_cold, so
* the comparators' tails opened slowly, their inputs integrated longer and
* kicked back harder, and small residues stayed undecided (see the design
* notes); buf_16 keeps the edge short.
xclock_buffer     clock          clk          vdd vss sg13g2_buf_16

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------

* Each sub-SAR has its own decoupled reference behind a triode switch, so the
* charge one draws in its reset does not reach the other's comparator edges.
* 40 um in 8 fingers of 5 um; three times that width left the error at the
* comparator edges no smaller (see the design notes).
xref_switch_a     vref vdd vref_a vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_switch_b     vref vdd vref_b vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
+ as=6.8p ad=5.8p ps=49u pd=42u
xref_decap_a      vref_a vss cap_cmim w=60u l=60u m=2
xref_decap_b      vref_b vss cap_cmim w=60u l=60u m=2

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

xfollower vdd vss vinp vinn clock en_r_core en_s_core sel_a_core sel_b_core
+ top_a_p top_a_n top_b_p top_b_n follower

xsubsar_a vdd vss vref_a top_a_p top_a_n clock en_a_core clr_a_core
+ ptr_a6_core ptr_a5_core ptr_a4_core ptr_a3_core ptr_a2_core ptr_a1_core ptr_a0_core
+ bit_a6 bit_a5 bit_a4 bit_a3 bit_a2 bit_a1 bit_a0 decision_a decision_a_b subsar

xsubsar_b vdd vss vref_b top_b_p top_b_n clock en_b_core clr_b_core
+ ptr_b6_core ptr_b5_core ptr_b4_core ptr_b3_core ptr_b2_core ptr_b1_core ptr_b0_core
+ bit_b6 bit_b5 bit_b4 bit_b3 bit_b2 bit_b1 bit_b0 decision_b decision_b_b subsar

* ------------------------------------------------------------------------------
* Boundary from the logic
* ------------------------------------------------------------------------------

xbuffer_en_r      en_r_core      en_r         vdd vss sg13g2_buf_1
xbuffer_en_s      en_s_core      en_s         vdd vss sg13g2_buf_1
xbuffer_sel_a     sel_a_core     sel_a        vdd vss sg13g2_buf_1
xbuffer_sel_b     sel_b_core     sel_b        vdd vss sg13g2_buf_1
xbuffer_clr_a     clr_a_core     clr_a        vdd vss sg13g2_buf_1
xbuffer_clr_b     clr_b_core     clr_b        vdd vss sg13g2_buf_1
xbuffer_en_a      en_a_core      en_a         vdd vss sg13g2_buf_1
xbuffer_en_b      en_b_core      en_b         vdd vss sg13g2_buf_1

xbuffer_ptr_a6    ptr_a6_core    ptr_a6       vdd vss sg13g2_buf_1
xbuffer_ptr_a5    ptr_a5_core    ptr_a5       vdd vss sg13g2_buf_1
xbuffer_ptr_a4    ptr_a4_core    ptr_a4       vdd vss sg13g2_buf_1
xbuffer_ptr_a3    ptr_a3_core    ptr_a3       vdd vss sg13g2_buf_1
xbuffer_ptr_a2    ptr_a2_core    ptr_a2       vdd vss sg13g2_buf_1
xbuffer_ptr_a1    ptr_a1_core    ptr_a1       vdd vss sg13g2_buf_1
xbuffer_ptr_a0    ptr_a0_core    ptr_a0       vdd vss sg13g2_buf_1

xbuffer_ptr_b6    ptr_b6_core    ptr_b6       vdd vss sg13g2_buf_1
xbuffer_ptr_b5    ptr_b5_core    ptr_b5       vdd vss sg13g2_buf_1
xbuffer_ptr_b4    ptr_b4_core    ptr_b4       vdd vss sg13g2_buf_1
xbuffer_ptr_b3    ptr_b3_core    ptr_b3       vdd vss sg13g2_buf_1
xbuffer_ptr_b2    ptr_b2_core    ptr_b2       vdd vss sg13g2_buf_1
xbuffer_ptr_b1    ptr_b1_core    ptr_b1       vdd vss sg13g2_buf_1
xbuffer_ptr_b0    ptr_b0_core    ptr_b0       vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Boundary to the logic
* ------------------------------------------------------------------------------

xgate_bit_a6      bits_a6        bit_a6       vdd vss sg13g2_buf_1
xgate_bit_a5      bits_a5        bit_a5       vdd vss sg13g2_buf_1
xgate_bit_a4      bits_a4        bit_a4       vdd vss sg13g2_buf_1
xgate_bit_a3      bits_a3        bit_a3       vdd vss sg13g2_buf_1
xgate_bit_a2      bits_a2        bit_a2       vdd vss sg13g2_buf_1
xgate_bit_a1      bits_a1        bit_a1       vdd vss sg13g2_buf_1

xgate_bit_b6      bits_b6        bit_b6       vdd vss sg13g2_buf_1
xgate_bit_b5      bits_b5        bit_b5       vdd vss sg13g2_buf_1
xgate_bit_b4      bits_b4        bit_b4       vdd vss sg13g2_buf_1
xgate_bit_b3      bits_b3        bit_b3       vdd vss sg13g2_buf_1
xgate_bit_b2      bits_b2        bit_b2       vdd vss sg13g2_buf_1
xgate_bit_b1      bits_b1        bit_b1       vdd vss sg13g2_buf_1

* The last decision is read from each comparator's held output, so q passes
* the boundary like the bits and qb carries the same gate as a balancing load.
* The cdac's own latch of that decision switches no capacitor and is unread.
xgate_held_a      held_a         decision_a   vdd vss sg13g2_buf_1
xgate_held_b      held_b         decision_b   vdd vss sg13g2_buf_1
xgate_held_ab     held_ab        decision_a_b vdd vss sg13g2_buf_1
xgate_held_bb     held_bb        decision_b_b vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

xdriver_dout6     dout6          dout_in6     vdd vss sg13g2_buf_2
xdriver_dout5     dout5          dout_in5     vdd vss sg13g2_buf_2
xdriver_dout4     dout4          dout_in4     vdd vss sg13g2_buf_2
xdriver_dout3     dout3          dout_in3     vdd vss sg13g2_buf_2
xdriver_dout2     dout2          dout_in2     vdd vss sg13g2_buf_2
xdriver_dout1     dout1          dout_in1     vdd vss sg13g2_buf_2
xdriver_dout0     dout0          dout_in0     vdd vss sg13g2_buf_2
xdriver_dvalid    dvalid         dvalid_in    vdd vss sg13g2_buf_2

.ends channel
