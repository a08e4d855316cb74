* comparator offset testbench, trim search at 0.3 V common mode
* ==============================================================================
* offset.sp  --  input offset of one comparator sample by trim search
* ==============================================================================

.param vcm    = 0.3
.param vtrim  = 0
.param vrefdc = 0.47
.param vtop   = 0.27
.param tclk   = 2n

* ------------------------------------------------------------------------------
* Supplies, clock and enable
* ------------------------------------------------------------------------------

vsupply  vdd 0 {vdd}
vtie     tie 0 {vdd}

vclock   clock_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclock   clock_source clock_drive 50
xclock_buffer clk clock_drive vdd 0 sg13g2_buf_4

venable  enable_source 0 pulse(0 {vdd} 100p 50p 50p 20n 40n)
renable  enable_source enable_drive 50
xenable_buffer en enable_drive vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator on top-plate sized inputs
* ------------------------------------------------------------------------------

vinput_p source_p 0 {vcm+vtrim/2}
vinput_n source_n 0 {vcm-vtrim/2}
rinput_p source_p inp 10k
rinput_n source_n inn 10k
ctop_p   inp 0 300f
ctop_n   inn 0 300f

xcomparator vdd 0 clk en inp inn dp dn q qb comparator

xq_load  q_load  q  vdd 0 sg13g2_inv_1
xqb_load qb_load qb vdd 0 sg13g2_inv_1

vreference reference_source 0 {vrefdc}
rreference reference_source vref 10
vplate     plate_source 0 {vtop}
rplate_p   plate_source top_p 1meg
rplate_n   plate_source top_n 1meg
vclear     clear_source 0 pulse(0 {vdd} 0 50p 50p 800p 1)
xclear     clr clear_source vdd 0 sg13g2_buf_1
xpointer   ptr6 tie vdd 0 sg13g2_buf_1
* The cdac only loads dp and dn here. Its clk pin sits at vdd, which holds
* its control latches open and keeps its clock load off this bench's buffer.
xdac vdd 0 vref top_p top_n dp dn clr ptr6 0 0 0 0 0 0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 tie cdac

* ------------------------------------------------------------------------------
* Trim search
* ------------------------------------------------------------------------------

* Each trial runs two clock periods and reads the second decision, so the
* comparator has been through one full reset before the decision counts.
.control
save vdd dp dn

* Search state is kept in shell variables because every tran opens a new
* plot and vectors of the previous plot are out of scope. A trial that
* stays undecided through the window is within metastability of the
* offset, so the search stops there.
set low = -30m
set high = 30m
set failed = 0

* Bracket check
foreach trim -30m 30m
  alterparam vtrim = $trim
  reset
  tran 5p 4.2n
  meas tran level avg v(vdd) from=0.5n to=4n > /dev/null
  meas tran dp_peak max v(dp) from=2.5n to=4n > /dev/null
  meas tran dn_peak max v(dn) from=2.5n to=4n > /dev/null
  let up = dp_peak gt level/2 and dn_peak lt level/2
  let down = dn_peak gt level/2 and dp_peak lt level/2
  if $trim = -30m and not down
    echo "error: no dn decision at -30 mV"
    set failed = 1
  end
  if $trim = 30m and not up
    echo "error: no dp decision at +30 mV"
    set failed = 1
  end
end

* Eight halvings of the 60 mV bracket leave 0.23 mV, a fifteenth of the
* offset sigma, at 10 transients a sample.
if $failed = 0
  repeat 8
    let middle = ($low + $high)/2
    set trim = "$&middle"
    alterparam vtrim = $trim
    reset
    tran 5p 4.2n
    meas tran level avg v(vdd) from=0.5n to=4n > /dev/null
    meas tran dp_peak max v(dp) from=2.5n to=4n > /dev/null
    meas tran dn_peak max v(dn) from=2.5n to=4n > /dev/null
    let up = dp_peak gt level/2 and dn_peak lt level/2
    let down = dn_peak gt level/2 and dp_peak lt level/2
    if up and down
      echo "error: dp and dn both set at $trim V"
      set failed = 1
      break
    end
    if up
      set high = $trim
    end
    if down
      set low = $trim
    end
    if not up and not down
      set low = $trim
      set high = $trim
      break
    end
  end
end

if $failed = 0
  let offset = ($low + $high)/2*1e3
  echo "offset_mv = $&offset"
else
  echo "offset: trim search failed, offset_mv withheld"
end
.endc

.end
