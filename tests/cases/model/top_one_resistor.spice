XRZ_p x_p xc_p vss sky130_fd_pr__res_xhigh_po_0p35 l=411 ; 3 Mohm
