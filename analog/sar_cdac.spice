* sar_cdac: differential 6+6 split CDAC with a 2 Cu bridge

.subckt sar_cdac top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vdum vss

* Every unit is a 2.65 um square MIM, 15.7 fF at tt, so CT is about 1.04 pF a side.
* The sampling switch and the comparator add about 15 fF to each top plate that does
* not scale with the MIM, and this unit keeps the whole of it near 2% of CT, as the
* range extension needs. Units are never merged, so each keeps its own mismatch draw.
* The first terminal of every unit is its capm top plate, on top_p, top_n or mid. The met3
* plate, which carries the plate-to-substrate capacitance, goes on the bottom-plate net.
* The array is drawn (layout/sar_cdac.tcl), so this netlist has no wire loads. Plate-to-substrate
* and wiring capacitance come from the extracted layout, which the benches simulate in its place.
* vss only ties the dummy ring, which LVS drops.

* p side, MSB array
* C10, 32 Cu
xc10p_0 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_1 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_2 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_3 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_4 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_5 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_6 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_7 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_8 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_9 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_10 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_11 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_12 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_13 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_14 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_15 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_16 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_17 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_18 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_19 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_20 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_21 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_22 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_23 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_24 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_25 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_26 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_27 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_28 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_29 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_30 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10p_31 top_p bp10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C9, 16 Cu
xc9p_0 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_1 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_2 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_3 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_4 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_5 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_6 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_7 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_8 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_9 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_10 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_11 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_12 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_13 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_14 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9p_15 top_p bp9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C8, 8 Cu
xc8p_0 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_1 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_2 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_3 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_4 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_5 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_6 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8p_7 top_p bp8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C7, 4 Cu
xc7p_0 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7p_1 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7p_2 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7p_3 top_p bp7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C6, 2 Cu
xc6p_0 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc6p_1 top_p bp6 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C5, 1 Cu
xc5p_0 top_p bp5 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* p side, bridge of 2 Cu
* Twice the ideal value for redundancy. The met3 plate faces the bridge node, so its
* substrate parasitic lands in CPL and not on the sampling node.
xbridgep_0 top_p mid_p sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xbridgep_1 top_p mid_p sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* p side, LSB array
* C4, 32 Cu
xc4p_0 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_1 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_2 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_3 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_4 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_5 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_6 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_7 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_8 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_9 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_10 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_11 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_12 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_13 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_14 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_15 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_16 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_17 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_18 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_19 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_20 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_21 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_22 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_23 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_24 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_25 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_26 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_27 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_28 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_29 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_30 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4p_31 mid_p bp4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C3, 16 Cu
xc3p_0 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_1 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_2 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_3 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_4 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_5 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_6 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_7 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_8 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_9 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_10 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_11 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_12 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_13 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_14 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3p_15 mid_p bp3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C2, 8 Cu
xc2p_0 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_1 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_2 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_3 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_4 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_5 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_6 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2p_7 mid_p bp2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C1, 4 Cu
xc1p_0 mid_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1p_1 mid_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1p_2 mid_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1p_3 mid_p bp1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C0, 2 Cu
xc0p_0 mid_p bp0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc0p_1 mid_p bp0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* termination, never switched
xtermp mid_p vdum sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* n side, MSB array
* C10, 32 Cu
xc10n_0 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_1 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_2 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_3 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_4 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_5 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_6 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_7 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_8 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_9 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_10 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_11 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_12 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_13 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_14 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_15 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_16 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_17 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_18 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_19 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_20 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_21 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_22 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_23 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_24 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_25 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_26 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_27 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_28 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_29 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_30 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc10n_31 top_n bn10 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C9, 16 Cu
xc9n_0 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_1 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_2 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_3 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_4 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_5 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_6 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_7 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_8 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_9 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_10 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_11 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_12 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_13 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_14 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc9n_15 top_n bn9 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C8, 8 Cu
xc8n_0 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_1 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_2 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_3 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_4 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_5 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_6 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc8n_7 top_n bn8 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C7, 4 Cu
xc7n_0 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7n_1 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7n_2 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc7n_3 top_n bn7 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C6, 2 Cu
xc6n_0 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc6n_1 top_n bn6 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C5, 1 Cu
xc5n_0 top_n bn5 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* n side, bridge of 2 Cu
* Twice the ideal value for redundancy. The met3 plate faces the bridge node, so its
* substrate parasitic lands in CPL and not on the sampling node.
xbridgen_0 top_n mid_n sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xbridgen_1 top_n mid_n sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

* n side, LSB array
* C4, 32 Cu
xc4n_0 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_1 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_2 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_3 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_4 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_5 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_6 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_7 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_8 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_9 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_10 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_11 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_12 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_13 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_14 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_15 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_16 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_17 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_18 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_19 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_20 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_21 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_22 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_23 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_24 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_25 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_26 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_27 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_28 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_29 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_30 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc4n_31 mid_n bn4 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C3, 16 Cu
xc3n_0 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_1 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_2 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_3 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_4 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_5 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_6 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_7 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_8 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_9 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_10 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_11 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_12 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_13 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_14 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc3n_15 mid_n bn3 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C2, 8 Cu
xc2n_0 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_1 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_2 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_3 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_4 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_5 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_6 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc2n_7 mid_n bn2 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C1, 4 Cu
xc1n_0 mid_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1n_1 mid_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1n_2 mid_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc1n_3 mid_n bn1 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* C0, 2 Cu
xc0n_0 mid_n bn0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xc0n_1 mid_n bn0 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
* termination, never switched
xtermn mid_n vdum sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65

.ends sar_cdac
