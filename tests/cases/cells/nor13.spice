.subckt sky130_fd_sc_hd__case_nor13 A B C D E F G H I J K L M VGND VNB VPB VPWR Y
X0 a_up0# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_up1# B a_up0# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_up2# C a_up1# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_up3# D a_up2# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 a_up4# E a_up3# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_up5# F a_up4# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 a_up6# G a_up5# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_up7# H a_up6# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_up8# I a_up7# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 a_up9# J a_up8# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 a_up10# K a_up9# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 a_up11# L a_up10# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X12 Y M a_up11# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X14 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X15 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X16 Y D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X17 Y E VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X18 Y F VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X19 Y G VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X20 Y H VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X21 Y I VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X22 Y J VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X23 Y K VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X24 Y L VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X25 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
