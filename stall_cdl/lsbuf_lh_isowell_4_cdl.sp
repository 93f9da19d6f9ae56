* sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 from kit CDL, converted (sky130_fd_sc_hd.cdl)
.subckt sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A LOWLVPWR VGND VNB VPB VPWR X
XI2 net72 cross1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI3 cross1 net72 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI20 Ab A LOWLVPWR LOWLVPWR sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI24 X net60 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI28 net60 cross1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.79 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI5 cross1 Ab VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI4 net72 A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI23 Ab A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI25 X net60 VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
XI29 net60 cross1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 sa=0.265 sb=0.265 sd=0.28
.ends
