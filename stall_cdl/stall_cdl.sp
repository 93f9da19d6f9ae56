lpflow_lsbuf_lh_isowell_4 operating point with A low and A high
* ---------------------------------------------------------------------------
* lsbuf_lh_isowell_4_shipped_spice_stalls.sp : DC levels of X per netlist
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/stall_cdl/lsbuf_lh_isowell_4_cdl.sp

* supplies
Vlowlvpwr lowlvpwr 0 1.8
Vvpwr     vpwr     0 1.8
Vvpb      vpb      0 1.8
Vvgnd     vgnd     0 0
Vvnb      vnb      0 0

* inputs
Vlow      a_low    0 0
Vhigh     a_high   0 1.8

* cells
Xlow  a_low  lowlvpwr vgnd vnb vpb vpwr x_low  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
Xhigh a_high lowlvpwr vgnd vnb vpb vpwr x_high sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

.control
set num_threads=1
op
echo "x_low $&v(x_low)"
echo "x_high $&v(x_high)"
.endc

.end
