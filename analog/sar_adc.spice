* sar_adc: 10-bit 200 kS/s differential SAR ADC, top level with co-simulated logic

.include sar_wires.spice

.subckt sar_adc vip vin vref clk rst_n tm1 tm0 sdi cnv dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 dv sdo vdd vss

* sampling switches
xswitch_p vip vin top_p mid_p vref smp smp_b vdd vss sar_bootstrap
xswitch_n vin vip top_n mid_n vref smp smp_b vdd vss sar_bootstrap

* split array
xcdac top_p top_n mid_p mid_n bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vss sar_cdac

* comparator
xcomparator top_p top_n clkc outp outn vdd vss sar_comparator

* bottom-plate drivers, p side
xdrive_p10 gp10 bp10 vref vss sar_dac_driver
xdrive_p9 gp9 bp9 vref vss sar_dac_driver
xdrive_p8 gp8 bp8 vref vss sar_dac_driver
xdrive_p7 gp7 bp7 vref vss sar_dac_driver
xrange_p gp6 smp smp_b vip bp6 vref vdd vss sar_range_driver
xdrive_p5 gp5 bp5 vref vss sar_dac_driver
xdrive_p4 gp4 bp4 vref vss sar_dac_driver
xdrive_p3 gp3 bp3 vref vss sar_dac_driver
xdrive_p2 gp2 bp2 vref vss sar_dac_driver
xdrive_p1 gp1 bp1 vref vss sar_dac_driver
xdrive_p0 gp0 bp0 vref vss sar_dac_driver

* bottom-plate drivers, n side
xdrive_n10 gn10 bn10 vref vss sar_dac_driver
xdrive_n9 gn9 bn9 vref vss sar_dac_driver
xdrive_n8 gn8 bn8 vref vss sar_dac_driver
xdrive_n7 gn7 bn7 vref vss sar_dac_driver
xrange_n gn6 smp smp_b vin bn6 vref vdd vss sar_range_driver
xdrive_n5 gn5 bn5 vref vss sar_dac_driver
xdrive_n4 gn4 bn4 vref vss sar_dac_driver
xdrive_n3 gn3 bn3 vref vss sar_dac_driver
xdrive_n2 gn2 bn2 vref vss sar_dac_driver
xdrive_n1 gn1 bn1 vref vss sar_dac_driver
xdrive_n0 gn0 bn0 vref vss sar_dac_driver

* input buffers into the logic
xbuf_clk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xbuf_rst rst_n vss vss vdd vdd rst_n_i sky130_fd_sc_hd__buf_1
xbuf_tm1 tm1 vss vss vdd vdd tm1_i sky130_fd_sc_hd__buf_1
xbuf_tm0 tm0 vss vss vdd vdd tm0_i sky130_fd_sc_hd__buf_1
xbuf_sdi sdi vss vss vdd vdd sdi_i sky130_fd_sc_hd__buf_1
xbuf_cnv cnv vss vss vdd vdd cnv_i sky130_fd_sc_hd__buf_1
xbuf_outp outp vss vss vdd vdd outp_i sky130_fd_sc_hd__buf_2
xbuf_outn outn vss vss vdd vdd outn_i sky130_fd_sc_hd__buf_2

aread [clk_i rst_n_i outp_i outn_i tm1_i tm0_i sdi_i cnv_i]
+ [d_clk d_rst_n d_outp d_outn d_tm1 d_tm0 d_sdi d_cnv] sar_adc_read

* logic
alogic [d_clk d_rst_n d_outp d_outn d_tm1 d_tm0 d_sdi d_cnv]
+ [d_smp d_clkc d_gp10 d_gp9 d_gp8 d_gp7 d_gp6 d_gp5 d_gp4 d_gp3 d_gp2 d_gp1 d_gp0
+ d_gn10 d_gn9 d_gn8 d_gn7 d_gn6 d_gn5 d_gn4 d_gn3 d_gn2 d_gn1 d_gn0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dv d_sdo]
+ sar_adc_logic

awrite [d_smp d_clkc d_gp10 d_gp9 d_gp8 d_gp7 d_gp6 d_gp5 d_gp4 d_gp3 d_gp2 d_gp1 d_gp0
+ d_gn10 d_gn9 d_gn8 d_gn7 d_gn6 d_gn5 d_gn4 d_gn3 d_gn2 d_gn1 d_gn0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dv d_sdo]
+ [smp_l clkc_l gp10_l gp9_l gp8_l gp7_l gp6_l gp5_l gp4_l gp3_l gp2_l gp1_l gp0_l
+ gn10_l gn9_l gn8_l gn7_l gn6_l gn5_l gn4_l gn3_l gn2_l gn1_l gn0_l
+ dout9_l dout8_l dout7_l dout6_l dout5_l dout4_l dout3_l dout2_l dout1_l dout0_l dv_l sdo_l]
+ sar_adc_write

* sampling clock and comparator clock
xbuf_smp smp_l vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
xinv_smp smp_l vss vss vdd vdd smp_b sky130_fd_sc_hd__inv_2
xbuf_clkc clkc_l vss vss vdd vdd clkc sky130_fd_sc_hd__buf_4

* driver inputs
xbuf_gp10 gp10_l vss vss vdd vdd gp10 sky130_fd_sc_hd__buf_1
xbuf_gp9 gp9_l vss vss vdd vdd gp9 sky130_fd_sc_hd__buf_1
xbuf_gp8 gp8_l vss vss vdd vdd gp8 sky130_fd_sc_hd__buf_1
xbuf_gp7 gp7_l vss vss vdd vdd gp7 sky130_fd_sc_hd__buf_1
xbuf_gp6 gp6_l vss vss vdd vdd gp6 sky130_fd_sc_hd__buf_1
xbuf_gp5 gp5_l vss vss vdd vdd gp5 sky130_fd_sc_hd__buf_1
xbuf_gp4 gp4_l vss vss vdd vdd gp4 sky130_fd_sc_hd__buf_1
xbuf_gp3 gp3_l vss vss vdd vdd gp3 sky130_fd_sc_hd__buf_1
xbuf_gp2 gp2_l vss vss vdd vdd gp2 sky130_fd_sc_hd__buf_1
xbuf_gp1 gp1_l vss vss vdd vdd gp1 sky130_fd_sc_hd__buf_1
xbuf_gp0 gp0_l vss vss vdd vdd gp0 sky130_fd_sc_hd__buf_1
xbuf_gn10 gn10_l vss vss vdd vdd gn10 sky130_fd_sc_hd__buf_1
xbuf_gn9 gn9_l vss vss vdd vdd gn9 sky130_fd_sc_hd__buf_1
xbuf_gn8 gn8_l vss vss vdd vdd gn8 sky130_fd_sc_hd__buf_1
xbuf_gn7 gn7_l vss vss vdd vdd gn7 sky130_fd_sc_hd__buf_1
xbuf_gn6 gn6_l vss vss vdd vdd gn6 sky130_fd_sc_hd__buf_1
xbuf_gn5 gn5_l vss vss vdd vdd gn5 sky130_fd_sc_hd__buf_1
xbuf_gn4 gn4_l vss vss vdd vdd gn4 sky130_fd_sc_hd__buf_1
xbuf_gn3 gn3_l vss vss vdd vdd gn3 sky130_fd_sc_hd__buf_1
xbuf_gn2 gn2_l vss vss vdd vdd gn2 sky130_fd_sc_hd__buf_1
xbuf_gn1 gn1_l vss vss vdd vdd gn1 sky130_fd_sc_hd__buf_1
xbuf_gn0 gn0_l vss vss vdd vdd gn0 sky130_fd_sc_hd__buf_1

* output buffers
xbuf_dout9 dout9_l vss vss vdd vdd dout9 sky130_fd_sc_hd__buf_2
xbuf_dout8 dout8_l vss vss vdd vdd dout8 sky130_fd_sc_hd__buf_2
xbuf_dout7 dout7_l vss vss vdd vdd dout7 sky130_fd_sc_hd__buf_2
xbuf_dout6 dout6_l vss vss vdd vdd dout6 sky130_fd_sc_hd__buf_2
xbuf_dout5 dout5_l vss vss vdd vdd dout5 sky130_fd_sc_hd__buf_2
xbuf_dout4 dout4_l vss vss vdd vdd dout4 sky130_fd_sc_hd__buf_2
xbuf_dout3 dout3_l vss vss vdd vdd dout3 sky130_fd_sc_hd__buf_2
xbuf_dout2 dout2_l vss vss vdd vdd dout2 sky130_fd_sc_hd__buf_2
xbuf_dout1 dout1_l vss vss vdd vdd dout1 sky130_fd_sc_hd__buf_2
xbuf_dout0 dout0_l vss vss vdd vdd dout0 sky130_fd_sc_hd__buf_2
xbuf_dv dv_l vss vss vdd vdd dv sky130_fd_sc_hd__buf_2
xbuf_sdo sdo_l vss vss vdd vdd sdo sky130_fd_sc_hd__buf_2

* wires between the blocks, estimates
xwires top_p top_n mid_p mid_n clkc smp smp_b outp outn vss sar_wires

.ends sar_adc

* Bridges belong to the co-simulated logic. Their thresholds and edges are set explicitly because
* the XSPICE defaults are 1 ns, longer than the kit cells they stand for.
.model sar_adc_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model sar_adc_write dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
+ input_load=1f
.model sar_adc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
