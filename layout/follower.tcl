# ==============================================================================
# follower.tcl  --  Magic layout of the follower
# ==============================================================================

set ports {vdd vss vinp vinn clk en_r en_s sel_a sel_b topa_p topa_n topb_p topb_n}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Side p lies left of the shared phase logic and side n is its mirror image,
# so the two followers, sinks and switch pairs are drawn alike. Columns: name,
# type, finger width, length, fingers, row, centre x (um), mirror, nets
# (d g s b, or top and bottom plate). Lines starting with # are dropped.
#
# Each top-plate switch couples its own follower output into its top plate
# through its interleaved strips and stubs. An always-off copy beside it,
# drawn from the other output, makes that feedthrough common mode.
set devices {
    # gate load on open_a: A's switch opens as late as B's, whose opening
    # path carries the longer wiring of row 2
    MCOA_P     nmos      2   1.0    1 1  -191.52 -      {vss open_a vss vss}
    MBOFF_A_P  nmos      4  0.13    2 1  -188.28 -      {boost_mid_a_p open_a vss vss}
    MBOFFC_A_P nmos      4  0.13    2 1  -185.22 -      {boost_a_p vdd boost_mid_a_p vss}
    MBGND_A_P  nmos      1  0.13    1 1  -182.41 -      {boot_bot_a_p open_a_late vss vss}
    MBXG_A_P   nmos    0.5  0.13    1 1  -179.86 -      {boot_x_a_p boost_a_p boot_bot_a_p vss}
    MBXDN_A_P  nmos      2  0.13    1 1  -177.31 -      {boot_x_a_p gate_a boot_bot_a_p vss}
    MBXUP_A_P  pmos    0.5  0.13    1 1  -174.56 -      {boot_x_a_p gate_a vdd vdd}
    MBPASS_A_P pmos      4  0.13    1 1  -171.31 -      {boost_a_p boot_x_a_p boot_top_a_p boot_top_a_p}
    MBCHG_A_P  pmos      1  0.13    1 1  -168.88 -      {boot_top_a_p boost_a_p vdd boot_top_a_p}
    MBIN_A_P   nmos      3  0.13    1 1  -166.13 -      {out_p boost_a_p boot_bot_a_p vss}
    # feedthrough dummy
    MDUM_A_P   nmos      4  0.13    4 1  -162.82 -      {out_n vss topa_p vss}
    MSW_A_P    nmos      4  0.13    4 1  -158.74 -      {out_p boost_a_p topa_p vss}
    # plate reset: rst_a holds A's plate device on through A's reset, and the
    # clk device below it, shared with B's plate device, lets go at the fall
    MRSTK_A_P  nmos      5  0.13    2 1  -155.17 -      {stk_p rst_a topa_p vss}
    MRSTKC_P   nmos      5  0.13    2 1  -152.11 -      {vss clk stk_p vss}
    MRSTOC_P   nmos      5  0.13    2 1  -149.05 -      {rsto_p clk vss vss}
    MRSTO_P    nmos      5  0.13    2 1  -145.99 -      {out_p phi_r rsto_p vss}
    MSOFF_P    nmos      1  0.13    1 1  -143.18 -      {sink_p sink_off vss vss}
    MSON_P     nmos      4  0.13    1 1  -140.63 -      {bias sink_on sink_p vss}
    MSINK_P    nmos      5   0.5    4 1  -136.58 -      {out_p sink_p vss vss}
    MFOL_P     nmos      5   0.3    6 1  -130.74 -      {vdd hold_p out_p vss}
    MRSTHC_P   nmos      4  0.13    1 1  -126.40 -      {rsth_p clk vss vss}
    MRSTH_P    nmos      4  0.13    1 1  -123.85 -      {hold_p phi_r rsth_p vss}
    MBCLK_P    nmos      4  0.13    1 1  -121.30 -      {boost_mid_p clk vss vss}
    MBOFF_P    nmos      1  0.13    1 1  -118.75 -      {boost_mid_p phi_s_b vss vss}
    MBOFFC_P   nmos      1  0.13    1 1  -116.20 -      {boost_p vdd boost_mid_p vss}
    MBGND_P    nmos      1  0.13    1 1  -113.65 -      {boot_bot_p window_n vss vss}
    MBIN_P     nmos      4  0.13    1 1  -111.10 -      {vinp boost_p boot_bot_p vss}
    MBXG_P     nmos    0.5  0.13    1 1  -108.55 -      {boot_x_p boost_p boot_bot_p vss}
    MBXDN_P    nmos      3  0.13    1 1  -106.00 -      {boot_x_p phi_s boot_bot_p vss}
    MBXUP_P    pmos    0.5  0.13    1 1  -103.25 -      {boot_x_p phi_s vdd vdd}
    MBPASS_P   pmos      3  0.13    2 1   -99.75 -      {boost_p boot_x_p boot_top_p boot_top_p}
    MBCHG_P    pmos      2  0.13    1 1   -97.06 -      {boot_top_p boost_p vdd boot_top_p}
    MSW_P      nmos      3  0.13    1 1   -94.31 -      {vinp boost_p hold_p vss}
    MPGA1      pmos      4  0.13    3 1   -90.35 -      {ga_1 sel_a_n vdd vdd}
    MPGA2      pmos      4  0.13    3 1   -86.90 -      {gate_a window_n ga_1 vdd}
    MNGA1      nmos      2  0.13    1 1   -83.64 -      {gate_a sel_a_n vss vss}
    MNGA2      nmos      4  0.13    3 1   -80.58 -      {gate_a window_n vss vss}
    MPOPA      pmos      4  0.13    3 1   -76.81 -      {open_a gate_a vdd vdd}
    MNOPA      nmos      4  0.13    1 1   -73.55 -      {open_a gate_a vss vss}
    MPOPA1     pmos      1  0.13    1 1   -70.80 -      {open_a_1 open_a vdd vdd}
    MNOPA1     nmos    0.5  0.13    1 1   -68.05 -      {open_a_1 open_a vss vss}
    MPOPA2     pmos      1  0.13    1 1   -65.30 -      {open_a_late open_a_1 vdd vdd}
    MNOPA2     nmos    0.5  0.13    1 1   -62.55 -      {open_a_late open_a_1 vss vss}
    MPRDLY     pmos      2  0.13    1 1   -59.80 -      {phi_rd phi_r_b vdd vdd}
    MNRDLY     nmos    0.3   0.6    1 1   -56.82 -      {phi_rd phi_r_b vss vss}
    MPRST1     pmos      4  0.13    1 1   -53.83 -      {phi_r_b phi_s_b vdd vdd}
    MPRST2     pmos      4  0.13    1 1   -51.40 -      {phi_r_b en_r_l vdd vdd}
    MPRST3     pmos      4  0.13    1 1   -48.97 -      {phi_r_b clk vdd vdd}
    MNRST3     nmos      4  0.13    1 1   -46.22 -      {rst_1 clk vss vss}
    MNRST2     nmos      4  0.13    1 1   -43.67 -      {rst_2 en_r_l rst_1 vss}
    MNRST1     nmos      4  0.13    1 1   -41.12 -      {phi_r_b phi_s_b rst_2 vss}
    MPRST      pmos      4  0.13    2 1   -38.12 -      {phi_r phi_r_b vdd vdd}
    MNRST      nmos      4  0.13    1 1   -35.11 -      {phi_r phi_r_b vss vss}
    MPCLK      pmos      3  0.13    2 1   -32.11 -      {clk_b clk vdd vdd}
    MNCLK      nmos      3  0.13    2 1   -28.85 -      {clk_b clk vss vss}
    MPTRK2     pmos  4.667  0.13    3 1   -25.33 -      {phi_s_b clk_b vdd vdd}
    MNTRK2     nmos      4  0.13    2 1   -21.82 -      {trk_1 clk_b vss vss}
    MPTRK1     pmos      3  0.13    1 1   -18.81 -      {phi_s_b en_s_l vdd vdd}
    MNTRK1     nmos      4  0.13    2 1   -15.81 -      {phi_s_b en_s_l trk_1 vss}
    MPTRK      pmos      4  0.13    4 1   -12.04 -      {phi_s phi_s_b vdd vdd}
    MNTRK      nmos  4.667  0.13    3 1    -8.01 -      {phi_s phi_s_b vss vss}
    MPWIN1     pmos      4  0.13    3 1    -4.24 -      {win_1 phi_rd vdd vdd}
    MPWIN2     pmos    1.7  0.13    1 1    -1.30 -      {window_nor phi_s win_1 vdd}
    MNWIN1     nmos      2  0.13    1 1     1.45 -      {window_nor phi_rd vss vss}
    MNWIN2     nmos      2  0.13    1 1     4.00 -      {window_nor phi_s vss vss}
    MPWBUF1    pmos      3  0.13    1 1     6.75 -      {window window_nor vdd vdd}
    MNWBUF1    nmos      5  0.13    2 1     9.75 -      {window window_nor wbuf_1 vss}
    MPWBUF3    pmos      4  0.13    3 1    13.27 -      {window phi_r_b vdd vdd}
    MNWBUF3    nmos      5  0.13    4 1    17.29 -      {wbuf_1 phi_r_b vss vss}
    MPWBUF2    pmos      5  0.13    4 1    21.57 -      {window_n window vdd vdd}
    MNWBUF2    nmos      5  0.13    2 1    25.34 -      {window_n window vss vss}
    MPGB1      pmos      4  0.13    3 1    28.86 -      {gb_1 sel_b_n vdd vdd}
    MPGB2      pmos      4  0.13    3 1    32.31 -      {gate_b window_n gb_1 vdd}
    MNGB1      nmos      2  0.13    1 1    35.57 -      {gate_b sel_b_n vss vss}
    MNGB2      nmos      4  0.13    3 1    38.63 -      {gate_b window_n vss vss}
    MPOPB      pmos      4  0.13    3 1    42.40 -      {open_b gate_b vdd vdd}
    MNOPB      nmos      4  0.13    1 1    45.66 -      {open_b gate_b vss vss}
    MPOPB1     pmos      1  0.13    1 1    48.41 -      {open_b_1 open_b vdd vdd}
    MNOPB1     nmos    0.5  0.13    1 1    51.16 -      {open_b_1 open_b vss vss}
    MPOPB2     pmos      1  0.13    1 1    53.91 -      {open_b_late open_b_1 vdd vdd}
    MNOPB2     nmos    0.5  0.13    1 1    56.66 -      {open_b_late open_b_1 vss vss}
    MPSNKW1    pmos      1  0.13    1 1    59.41 -      {snkw_1 phi_r vdd vdd}
    MPSNKW2    pmos      1  0.13    1 1    61.84 -      {sink_hold window_late_n snkw_1 vdd}
    MNSNKW1    nmos      1  0.13    1 1    64.59 -      {sink_hold phi_r vss vss}
    MNSNKW2    nmos      1  0.13    1 1    67.14 -      {sink_hold window_late_n vss vss}
    MPSNK1     pmos      4  0.13    1 1    69.89 -      {snk_1 phi_s vdd vdd}
    MPSNK2     pmos      4  0.13    1 1    72.32 -      {sink_off sink_hold snk_1 vdd}
    MNSNK1     nmos      2  0.13    1 1    75.07 -      {sink_off phi_s vss vss}
    MNSNK2     nmos      2  0.13    1 1    77.62 -      {sink_off sink_hold vss vss}
    MPSNK      pmos      3  0.13    2 1    80.62 -      {sink_on sink_off vdd vdd}
    MNSNK      nmos      3  0.13    1 1    83.63 -      {sink_on sink_off vss vss}
    MBIASP     pmos    0.5   1.5    1 1    87.06 -      {bias vss vdd vdd}
    MBIASN     nmos      1   0.5    1 1    90.68 -      {bias bias vss vss}
    MSW_N      nmos      3  0.13    1 1    94.31 mirror {vinn boost_n hold_n vss}
    MBCHG_N    pmos      2  0.13    1 1    97.06 mirror {boot_top_n boost_n vdd boot_top_n}
    MBPASS_N   pmos      3  0.13    2 1    99.75 mirror {boost_n boot_x_n boot_top_n boot_top_n}
    MBXUP_N    pmos    0.5  0.13    1 1   103.25 mirror {boot_x_n phi_s vdd vdd}
    MBXDN_N    nmos      3  0.13    1 1   106.00 mirror {boot_x_n phi_s boot_bot_n vss}
    MBXG_N     nmos    0.5  0.13    1 1   108.55 mirror {boot_x_n boost_n boot_bot_n vss}
    MBIN_N     nmos      4  0.13    1 1   111.10 mirror {vinn boost_n boot_bot_n vss}
    MBGND_N    nmos      1  0.13    1 1   113.65 mirror {boot_bot_n window_n vss vss}
    MBOFFC_N   nmos      1  0.13    1 1   116.20 mirror {boost_n vdd boost_mid_n vss}
    MBOFF_N    nmos      1  0.13    1 1   118.75 mirror {boost_mid_n phi_s_b vss vss}
    MBCLK_N    nmos      4  0.13    1 1   121.30 mirror {boost_mid_n clk vss vss}
    MRSTH_N    nmos      4  0.13    1 1   123.85 mirror {hold_n phi_r rsth_n vss}
    MRSTHC_N   nmos      4  0.13    1 1   126.40 mirror {rsth_n clk vss vss}
    MFOL_N     nmos      5   0.3    6 1   130.74 mirror {vdd hold_n out_n vss}
    MSINK_N    nmos      5   0.5    4 1   136.58 mirror {out_n sink_n vss vss}
    MSON_N     nmos      4  0.13    1 1   140.63 mirror {bias sink_on sink_n vss}
    MSOFF_N    nmos      1  0.13    1 1   143.18 mirror {sink_n sink_off vss vss}
    MRSTO_N    nmos      5  0.13    2 1   145.99 mirror {out_n phi_r rsto_n vss}
    MRSTOC_N   nmos      5  0.13    2 1   149.05 mirror {rsto_n clk vss vss}
    MRSTKC_N   nmos      5  0.13    2 1   152.11 mirror {vss clk stk_n vss}
    MRSTK_A_N  nmos      5  0.13    2 1   155.17 mirror {stk_n rst_a topa_n vss}
    MSW_A_N    nmos      4  0.13    4 1   158.74 mirror {out_n boost_a_n topa_n vss}
    # feedthrough dummy
    MDUM_A_N   nmos      4  0.13    4 1   162.82 mirror {out_p vss topa_n vss}
    MBIN_A_N   nmos      3  0.13    1 1   166.13 mirror {out_n boost_a_n boot_bot_a_n vss}
    MBCHG_A_N  pmos      1  0.13    1 1   168.88 mirror {boot_top_a_n boost_a_n vdd boot_top_a_n}
    MBPASS_A_N pmos      4  0.13    1 1   171.31 mirror {boost_a_n boot_x_a_n boot_top_a_n boot_top_a_n}
    MBXUP_A_N  pmos    0.5  0.13    1 1   174.56 mirror {boot_x_a_n gate_a vdd vdd}
    MBXDN_A_N  nmos      2  0.13    1 1   177.31 mirror {boot_x_a_n gate_a boot_bot_a_n vss}
    MBXG_A_N   nmos    0.5  0.13    1 1   179.86 mirror {boot_x_a_n boost_a_n boot_bot_a_n vss}
    MBGND_A_N  nmos      1  0.13    1 1   182.41 mirror {boot_bot_a_n open_a_late vss vss}
    MBOFFC_A_N nmos      4  0.13    2 1   185.22 mirror {boost_a_n vdd boost_mid_a_n vss}
    MBOFF_A_N  nmos      4  0.13    2 1   188.28 mirror {boost_mid_a_n open_a vss vss}
    MCOA_N     nmos      2   1.0    1 1   191.52 mirror {vss open_a vss vss}
    # plate reset lines: rst_a and rst_b are high through the reset period of
    # their own sub-SAR, settled from the latched select and en_r while clk
    # is low before it
    MPENR      pmos      2  0.13    1 2  -205.73 -      {enr_n en_r_l vdd vdd}
    MNENR      nmos      1  0.13    1 2  -202.98 -      {enr_n en_r_l vss vss}
    MNRSB2     nmos      2  0.13    1 2  -200.23 -      {rst_b enr_n vss vss}
    MNRSB1     nmos      2  0.13    1 2  -197.48 -      {rst_b sel_b_n vss vss}
    MPRSB2     pmos      4  0.13    1 2  -194.73 -      {rst_b enr_n rsn_b vdd}
    MPRSB1     pmos      4  0.13    1 2  -192.30 -      {rsn_b sel_b_n vdd vdd}
    MPRSA1     pmos      4  0.13    1 2  -189.87 -      {rsn_a sel_a_n vdd vdd}
    MPRSA2     pmos      4  0.13    1 2  -187.44 -      {rst_a enr_n rsn_a vdd}
    MNRSA1     nmos      2  0.13    1 2  -184.69 -      {rst_a sel_a_n vss vss}
    MNRSA2     nmos      2  0.13    1 2  -181.94 -      {rst_a enr_n vss vss}
    CBOOT_A_P  cmim  14.00     -    - 2  -169.82 -      {boot_top_a_p boot_bot_a_p}
    CBOOT_B_P  cmim  14.00     -    - 2  -150.92 -      {boot_top_b_p boot_bot_b_p}
    MBOFF_B_P  nmos      4  0.13    2 2  -139.64 -      {boost_mid_b_p open_b vss vss}
    MBOFFC_B_P nmos      4  0.13    2 2  -136.58 -      {boost_b_p vdd boost_mid_b_p vss}
    MBGND_B_P  nmos      1  0.13    1 2  -133.78 -      {boot_bot_b_p open_b_late vss vss}
    MBXG_B_P   nmos    0.5  0.13    1 2  -131.23 -      {boot_x_b_p boost_b_p boot_bot_b_p vss}
    MBXDN_B_P  nmos      2  0.13    1 2  -128.68 -      {boot_x_b_p gate_b boot_bot_b_p vss}
    MBXUP_B_P  pmos    0.5  0.13    1 2  -125.93 -      {boot_x_b_p gate_b vdd vdd}
    MBPASS_B_P pmos      4  0.13    1 2  -122.68 -      {boost_b_p boot_x_b_p boot_top_b_p boot_top_b_p}
    MBCHG_B_P  pmos      1  0.13    1 2  -120.25 -      {boot_top_b_p boost_b_p vdd boot_top_b_p}
    MBIN_B_P   nmos      3  0.13    1 2  -117.50 -      {out_p boost_b_p boot_bot_b_p vss}
    # feedthrough dummy
    MDUM_B_P   nmos      4  0.13    4 2  -114.18 -      {out_n vss topb_p vss}
    MSW_B_P    nmos      4  0.13    4 2  -110.10 -      {out_p boost_b_p topb_p vss}
    # B's plate reset device, on the clk device of row 1
    MRSTK_B_P  nmos      5  0.13    2 2  -106.53 -      {stk_p rst_b topb_p vss}
    CHOLD_P    cmim   8.00     -    - 2   -98.25 -      {hold_p vss}
    CBOOT_P    cmim  16.00     -    - 2   -81.35 -      {boot_top_p boot_bot_p}
    MPLATE1    pmos      1  0.13    1 2   -69.03 -      {late_1 window_n vdd vdd}
    MNLATE1    nmos    0.5  0.13    1 2   -66.28 -      {late_1 window_n vss vss}
    MPLATE2    pmos      1  0.13    1 2   -63.53 -      {late_2 late_1 vdd vdd}
    MNLATE2    nmos    0.5  0.13    1 2   -60.78 -      {late_2 late_1 vss vss}
    MPLATE3    pmos      1  0.13    1 2   -58.03 -      {late_3 late_2 vdd vdd}
    MNLATE3    nmos    0.5  0.13    1 2   -55.28 -      {late_3 late_2 vss vss}
    MPLATE4    pmos      1  0.13    1 2   -52.53 -      {window_late_n late_3 vdd vdd}
    MNLATE4    nmos    0.5  0.13    1 2   -49.78 -      {window_late_n late_3 vss vss}
    MPLCLK     pmos      4  0.13    1 2   -47.03 -      {clk_l_b clk vdd vdd}
    MNLCLK     nmos      2  0.13    1 2   -44.28 -      {clk_l_b clk vss vss}
    MPLRI      pmos      1  0.13    1 2   -41.53 -      {en_r_x clk en_r vdd}
    MNLRI      nmos      1  0.13    1 2   -38.78 -      {en_r_x clk_l_b en_r vss}
    MPLRA      pmos      2  0.13    1 2   -36.03 -      {en_r_xb en_r_x vdd vdd}
    MNLRA      nmos      1  0.13    1 2   -33.28 -      {en_r_xb en_r_x vss vss}
    MPLRB      pmos      2  0.13    1 2   -30.53 -      {en_r_l en_r_xb vdd vdd}
    MNLRB      nmos      1  0.13    1 2   -27.78 -      {en_r_l en_r_xb vss vss}
    MPLRF      pmos    0.5  0.13    1 2   -25.03 -      {en_r_x clk_l_b en_r_l vdd}
    MNLRF      nmos    0.5  0.13    1 2   -22.28 -      {en_r_x clk en_r_l vss}
    MPLSI      pmos      1  0.13    1 2   -19.53 -      {en_s_x clk_l_b en_s vdd}
    MNLSI      nmos      1  0.13    1 2   -16.78 -      {en_s_x clk en_s vss}
    MPLSA      pmos      2  0.13    1 2   -14.03 -      {en_s_xb en_s_x vdd vdd}
    CBIAS      cmim  20.00     -    - 2    -0.00 -      {bias vss}
    MNLSA      nmos      1  0.13    1 2    14.02 -      {en_s_xb en_s_x vss vss}
    MPLSB      pmos      4  0.13    1 2    16.77 -      {en_s_l en_s_xb vdd vdd}
    MNLSB      nmos      2  0.13    1 2    19.52 -      {en_s_l en_s_xb vss vss}
    MPLSF      pmos    0.5  0.13    1 2    22.27 -      {en_s_x clk en_s_l vdd}
    MNLSF      nmos    0.5  0.13    1 2    25.02 -      {en_s_x clk_l_b en_s_l vss}
    MPLSELAI   pmos      1  0.13    1 2    27.77 -      {sel_a_x clk sel_a vdd}
    MNLSELAI   nmos      1  0.13    1 2    30.52 -      {sel_a_x clk_l_b sel_a vss}
    MPSELA     pmos      2  0.13    1 2    33.27 -      {sel_a_n sel_a_x vdd vdd}
    MNSELA     nmos      1  0.13    1 2    36.02 -      {sel_a_n sel_a_x vss vss}
    MPLSELAB   pmos    0.5  0.13    1 2    38.77 -      {sel_a_fb sel_a_n vdd vdd}
    MNLSELAB   nmos    0.5  0.13    1 2    41.52 -      {sel_a_fb sel_a_n vss vss}
    MPLSELAF   pmos    0.5  0.13    1 2    44.27 -      {sel_a_x clk_l_b sel_a_fb vdd}
    MNLSELAF   nmos    0.5  0.13    1 2    47.02 -      {sel_a_x clk sel_a_fb vss}
    MPLSELBI   pmos      1  0.13    1 2    49.77 -      {sel_b_x clk sel_b vdd}
    MNLSELBI   nmos      1  0.13    1 2    52.52 -      {sel_b_x clk_l_b sel_b vss}
    MPSELB     pmos      2  0.13    1 2    55.27 -      {sel_b_n sel_b_x vdd vdd}
    MNSELB     nmos      1  0.13    1 2    58.02 -      {sel_b_n sel_b_x vss vss}
    MPLSELBB   pmos    0.5  0.13    1 2    60.77 -      {sel_b_fb sel_b_n vdd vdd}
    MNLSELBB   nmos    0.5  0.13    1 2    63.52 -      {sel_b_fb sel_b_n vss vss}
    MPLSELBF   pmos    0.5  0.13    1 2    66.27 -      {sel_b_x clk_l_b sel_b_fb vdd}
    MNLSELBF   nmos    0.5  0.13    1 2    69.02 -      {sel_b_x clk sel_b_fb vss}
    CBOOT_N    cmim  16.00     -    - 2    81.35 mirror {boot_top_n boot_bot_n}
    CHOLD_N    cmim   8.00     -    - 2    98.25 mirror {hold_n vss}
    MRSTK_B_N  nmos      5  0.13    2 2   106.53 mirror {stk_n rst_b topb_n vss}
    MSW_B_N    nmos      4  0.13    4 2   110.10 mirror {out_n boost_b_n topb_n vss}
    # feedthrough dummy
    MDUM_B_N   nmos      4  0.13    4 2   114.18 mirror {out_p vss topb_n vss}
    MBIN_B_N   nmos      3  0.13    1 2   117.50 mirror {out_n boost_b_n boot_bot_b_n vss}
    MBCHG_B_N  pmos      1  0.13    1 2   120.25 mirror {boot_top_b_n boost_b_n vdd boot_top_b_n}
    MBPASS_B_N pmos      4  0.13    1 2   122.68 mirror {boost_b_n boot_x_b_n boot_top_b_n boot_top_b_n}
    MBXUP_B_N  pmos    0.5  0.13    1 2   125.93 mirror {boot_x_b_n gate_b vdd vdd}
    MBXDN_B_N  nmos      2  0.13    1 2   128.68 mirror {boot_x_b_n gate_b boot_bot_b_n vss}
    MBXG_B_N   nmos    0.5  0.13    1 2   131.23 mirror {boot_x_b_n boost_b_n boot_bot_b_n vss}
    MBGND_B_N  nmos      1  0.13    1 2   133.78 mirror {boot_bot_b_n open_b_late vss vss}
    MBOFFC_B_N nmos      4  0.13    2 2   136.58 mirror {boost_b_n vdd boost_mid_b_n vss}
    MBOFF_B_N  nmos      4  0.13    2 2   139.64 mirror {boost_mid_b_n open_b vss vss}
    CBOOT_B_N  cmim  14.00     -    - 2   150.92 mirror {boot_top_b_n boot_bot_b_n}
    CBOOT_A_N  cmim  14.00     -    - 2   169.82 mirror {boot_top_a_n boot_bot_a_n}
}
set devices [regsub -all -line {^\s*#.*$} $devices {}]

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

# Metal4 tracks from the bottom of the channel up: the space below each track,
# its width and its nets. Nets on one track never overlap along it. Phase
# lines and the follower nodes lie near the row that reaches them most, with
# wider spaces against coupling.
#
# The dummy switches take both follower outputs across the whole channel. The
# two output tracks lie between phi_r and clk, which move alike for every
# sample, because a line of one sub-SAR beside one output only gives that
# sub-SAR an offset of its own.
#
# A's boost nodes share the phi_s_b track next to row 1, so that their stubs
# stay short and A's switch gates carry no more wiring than B's. The plate
# reset lines, their inputs and the stack nodes lie above the select latch's
# track, clear of phi_s_b and below the stubs of B's bootstrap nodes.
set tracks {
    0.8 1.0 {vss}
    0.8 0.2 {phi_s topa_n topa_p}
    0.8 0.2 {boost_a_n boost_a_p phi_s_b}
    0.8 0.2 {gate_a}
    0.8 0.2 {phi_r_b}
    0.8 0.2 {window_n}
    0.8 0.2 {window}
    0.8 0.2 {open_a}
    0.8 0.2 {clk_b}
    0.8 0.2 {window_nor}
    0.8 0.2 {gate_b}
    0.8 0.2 {open_b}
    0.8 0.2 {hold_p hold_n}
    0.8 0.2 {phi_r}
    0.8 0.2 {out_p}
    0.8 0.2 {out_n}
    0.8 0.2 {clk}
    0.8 0.2 {boost_mid_a_n boost_mid_a_p open_a_late}
    0.4 0.2 {rsto_n rsto_p sink_off}
    0.4 0.2 {boot_bot_a_n boot_bot_a_p open_b_late sink_n sink_p}
    0.4 0.2 {boot_top_a_n boot_top_a_p sink_on}
    0.4 0.2 {bias boot_x_a_n boot_x_a_p}
    0.4 0.2 {boost_mid_n boost_mid_p boot_bot_p boot_top_n boot_x_n gb_1 open_a_1 open_b_1 phi_rd rsth_n rsth_p snk_1 snkw_1 wbuf_1}
    0.4 0.2 {boost_p boot_bot_n ga_1 window_late_n}
    0.4 0.2 {rst_1 sink_hold trk_1 vinn vinp win_1}
    0.4 0.2 {boost_n boot_top_p boot_x_p rst_2}
    0.4 0.2 {sel_a sel_a_fb}
    0.4 0.2 {rst_a}
    0.4 0.2 {rst_b}
    0.4 0.2 {sel_a_n}
    0.4 0.2 {sel_b_n}
    0.4 0.2 {enr_n stk_n stk_p}
    0.4 0.2 {rsn_a rsn_b}
    0.4 0.2 {boost_b_p boost_mid_b_n boot_x_b_n en_r en_r_xb en_s en_s_xb sel_a_x sel_b sel_b_fb}
    0.4 0.2 {boost_mid_b_p boot_top_b_n boot_x_b_p en_r_x en_s_x late_2}
    0.4 0.2 {boot_bot_b_n boot_bot_b_p clk_l_b late_1 late_3}
    0.4 0.2 {boost_b_n boot_top_b_p sel_b_x}
    0.8 0.2 {en_r_l}
    0.8 0.2 {en_s_l topb_n topb_p}
    0.8 1.0 {vdd}
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Row 1 lies below the channel and reaches it on Metal3, row 2 lies above it
# and reaches it on Metal5. Tracks are Metal4, so the two kinds of stubs never
# meet except through a via on their own track.

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
}

# Via stack from Metal2 up to the stub layer of the row
proc riser {row x y} {
    cut via2 $x $y
    if {$row == 2} {
        pad metal3 $x $y
        cut via3 $x $y
        pad metal4 $x $y
        cut via4 $x $y
    }
}

proc stub {net row x y} {
    global stubs
    lappend stubs [list $net $row $x $y]
}

proc device_cell {type finger length fingers} {
    global cells
    set key "$type $finger $length $fingers"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $finger l $length nf $fingers guard 1 viagate 0 viasrc 50 viadrn 50]
    }
    return $cells($key)
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# One MOS with its guard ring. Strips alternate drain and source from the
# left (from the right when mirrored). Gate contacts are joined on Metal2
# beside the channel side of the ring, and the strips are lengthened away
# from it so that they meet the minimum Metal2 area.
proc mos {name type finger length fingers row x mirror nets} {
    global row_base
    lassign $nets drain gate source bulk
    set finger [expr {double($finger)}]
    set pitch [expr {$length + 0.38}]
    set ring_x [expr {$fingers * $pitch / 2 + 0.51}]
    set ring_y [expr {$finger / 2 + 0.59}]
    set toward [expr {$row == 1 ? 1 : -1}]
    set side [expr {$mirror ? -1 : 1}]
    set y [expr {$row_base($row) - $toward * ($ring_y + 0.6)}]
    place [device_cell $type $finger $length $fingers] $name $x $y

    # drain and source strips
    set strip_end [expr {max($finger / 4 + 0.01, 0.145)}]
    set far [expr {$y - $toward * ($ring_y + 0.35)}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + $side * ($k - $fingers / 2.0) * $pitch}]
        rect metal2 [expr {$xs - 0.1}] [expr {$y - $toward * $strip_end}] [expr {$xs + 0.1}] $far
        set yv [expr {$far + $toward * 0.15}]
        riser $row $xs $yv
        stub [expr {$k % 2 ? $source : $drain}] $row $xs $yv
    }

    # gate contacts, with the far side joined on Metal1 for its minimum area
    set gate_y [expr {$finger / 2 + 0.22}]
    set far_gate [expr {$y - $toward * $gate_y}]
    set first [expr {$x - ($fingers - 1) * $pitch / 2}]
    set last [expr {$x + ($fingers - 1) * $pitch / 2}]
    if {$finger < 0.4 && $pitch >= 0.92} {
        # narrow long device: strips grow sideways and along the ring,
        # the far gate contact grows towards the ring
        foreach sign {-1 1} {
            set inner [expr {$x + $sign * $pitch / 2}]
            set outer [expr {$x + $sign * 0.74}]
            rect metal1 $inner [expr {$y - 0.105}] $outer [expr {$y + 0.105}]
            rect metal1 $outer [expr {$y + $toward * 0.105}] [expr {$outer - $sign * 0.2}] [expr {$y - $toward * 0.4}]
        }
        rect metal1 [expr {$x - 0.28}] [expr {$y - $toward * 0.29}] [expr {$x + 0.28}] [expr {$y - $toward * 0.48}]
    } else {
        rect metal1 [expr {$first - 0.215}] [expr {$far_gate - 0.105}] [expr {$last + 0.215}] [expr {$far_gate + 0.105}]
    }
    if {$fingers == 1 && $pitch >= 0.92} {
        # long single gate: the stub leaves from the gate itself
        set gate_y [expr {$y + $toward * $gate_y}]
        set x_gate $x
        pad metal2 $x_gate $gate_y
    } else {
        # short gates: a Metal2 bar clear of the strips leads out of the ring
        set gate_y [expr {$y + $toward * max($gate_y, $strip_end + 0.315)}]
        set x_gate [expr {$x - $side * ($ring_x + 0.3)}]
        rect metal2 [expr {min($x_gate, $first) - 0.15}] [expr {$gate_y - 0.1}] \
            [expr {max($x_gate, $last) + 0.15}] [expr {$gate_y + 0.1}]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        cut via1 [expr {$first + $k * $pitch}] $gate_y
    }
    rect metal1 [expr {$first - 0.215}] [expr {$gate_y - 0.105}] [expr {$last + 0.215}] [expr {$gate_y + 0.105}]
    riser $row $x_gate $gate_y
    stub $gate $row $x_gate $gate_y

    # guard ring corner
    set xb [expr {$x + $side * $ring_x}]
    set yb [expr {$y + $toward * $ring_y}]
    rect metal1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    cut via1 $xb $yb
    pad metal2 $xb $yb
    riser $row $xb $yb
    stub $bulk $row $xb $yb
}

# MIM capacitor in row 2. The top plate is taken out on TopMetal1 to a
# TopVia1 below and beside the plate, the bottom plate straight down on Metal5.
proc cmim {name size x mirror nets} {
    global row_base via_top
    lassign $nets top bottom
    set size [expr {double($size)}]
    set side [expr {$mirror ? -1 : 1}]
    set plate [expr {$size / 2 + 0.6}]
    set y [expr {$row_base(2) + 2.4 + $plate}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    place $cell $name $x $y

    set xt [expr {$x - $side * ($plate + 1.0)}]
    set yt [expr {$y - $plate - 1.4}]
    box values [grid $xt] [grid $yt] [grid $xt] [grid $yt]
    getcell $via_top child 0 0 parent [grid $xt] [grid $yt]
    rect metal6 [expr {$xt - $side * 0.9}] [expr {$yt - 0.9}] $x $y
    stub $top 2 $xt $yt

    set xb [expr {$x + $side * $size / 2}]
    rect metal5 [expr {$xb - 0.15}] [expr {$y - $plate + 0.5}] [expr {$xb + 0.15}] [expr {$y - $plate - 0.2}]
    stub $bottom 2 $xb [expr {$y - $plate - 0.2}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag] {
    file delete $old
}

set via_top [magic::gencell_makecell sg13g2::via metalbot metal5 metaltop metal6]
load follower

# track heights
set y 0.0
foreach {space width names} $tracks {
    set y [expr {$y + $space}]
    foreach net $names {
        set track($net) [expr {$y + $width / 2}]
        set track_width($net) $width
    }
    set y [expr {$y + $width}]
}
set row_base(1) 0.0
set row_base(2) [expr {$y + 0.5}]

set stubs {}
foreach {name kind finger length fingers row x mirror nets} $devices {
    if {$kind eq "cmim"} {
        cmim $name $finger $x [expr {$mirror eq "mirror"}] $nets
    } else {
        mos $name $kind $finger $length $fingers $row $x [expr {$mirror eq "mirror"}] $nets
    }
}

# stubs down or up to their track
foreach item $stubs {
    lassign $item net row x y
    set yt $track($net)
    if {$row == 1} {
        rect metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        cut via3 $x $yt
    } else {
        rect metal5 [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$yt - 0.15}]
        cut via4 $x $yt
    }
    lappend reach($net) $x
}

# A's top plates run on along their track towards the centre, so that they
# carry as much wiring as B's, whose stubs climb from row 2
lappend reach(topa_p) -124.0
lappend reach(topa_n) 124.0

# Each net's extent along its track. Nets that share a track must not meet
# along it.
foreach net [array names reach] {
    set span($net) [list [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]]
}
foreach a [array names span] {
    foreach b [array names span] {
        if {$a < $b && $track($a) == $track($b)
                && [lindex $span($a) 0] < [lindex $span($b) 1] + 0.4
                && [lindex $span($b) 0] < [lindex $span($a) 1] + 0.4} {
            puts "follower: nets $a and $b meet on their track"
            exit 1
        }
    }
}

# tracks
foreach net [array names reach] {
    lassign $span($net) low high
    set half [expr {$track_width($net) / 2}]
    rect metal4 $low [expr {$track($net) - $half}] $high [expr {$track($net) + $half}]
    set label_x($net) [expr {$low + 0.15}]
}

# Ports are labelled first, in the order of the schematic, and every other
# net is named too so that the benches find its nodes in the extraction.
set number 1
foreach net [concat $ports [lsort [array names reach]]] {
    if {[info exists labelled($net)]} {
        continue
    }
    set labelled($net) 1
    box values [grid [expr {$label_x($net) - 0.1}]] [grid [expr {$track($net) - 0.1}]] \
        [grid [expr {$label_x($net) + 0.1}]] [grid [expr {$track($net) + 0.1}]]
    label $net c metal4
    if {$net in $ports} {
        port make $number
        incr number
    }
}

select top cell
drc check
drc catchup
puts "follower: [drc list count total] Magic DRC errors"
writeall force
gds write follower.gds
quit -noprompt
