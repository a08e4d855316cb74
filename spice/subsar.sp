* ==============================================================================
* subsar.sp  --  one sub-SAR: cdac and comparator
* ==============================================================================

.subckt subsar vdd vss vref top_p top_n clk en clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 q qb

xdac vdd vss vref top_p top_n decide_p decide_n clr
+ ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 clk cdac

xcomparator vdd vss clk en top_p top_n decide_p decide_n q qb comparator

.ends subsar
