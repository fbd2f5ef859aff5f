* four equal switch-gate driver chains
* Every finger is its own instance, as the extraction writes it. The kit draws one
* channel length deviation per instance, so the spread of each edge falls with the
* square root of the finger count, which widening a single instance does not give.
.subckt lo_driver vdd vss in_ip in_qp in_in in_qn out_ip out_qp out_in out_qn

* i+
xan1_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u    ; 8 x 1 um, its threshold times the edge on the divider's slow rise, so it gets area
xan2_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan3_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan4_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan5_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan6_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan7_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan8_ip s1_ip in_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap1_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u    ; 8 x 1 um
xap2_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap3_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap4_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap5_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap6_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap7_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap8_ip s1_ip in_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn1_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u    ; 6 x 1 um, fanout about two, the pmos starts the gate's rising edge
xbn2_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn3_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn4_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn5_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn6_ip s2_ip s1_ip vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp1_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u    ; 9 x 1 um
xbp2_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp3_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp4_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp5_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp6_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp7_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp8_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp9_ip s2_ip s1_ip vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xcn1_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u ; 8 x 1.5 um, the nmos starts the gate's rising edge
xcn2_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn3_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn4_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn5_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn6_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn7_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn8_ip s3_ip s2_ip vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp1_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u ; 12 x 1.5 um
xcp2_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp3_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp4_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp5_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp6_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp7_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp8_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp9_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp10_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp11_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp12_ip s3_ip s2_ip vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xdn1_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u   ; 12 x 2 um, two switch gates through cg, the pmos starts the rising edge
xdn2_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn3_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn4_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn5_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn6_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn7_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn8_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn9_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn10_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn11_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn12_ip out_ip s3_ip vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdp1_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u   ; 12 x 3 um
xdp2_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp3_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp4_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp5_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp6_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp7_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp8_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp9_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp10_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp11_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp12_ip out_ip s3_ip vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u

* q+
xan1_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan2_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan3_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan4_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan5_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan6_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan7_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan8_qp s1_qp in_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap1_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap2_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap3_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap4_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap5_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap6_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap7_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap8_qp s1_qp in_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn1_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn2_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn3_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn4_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn5_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn6_qp s2_qp s1_qp vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp1_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp2_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp3_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp4_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp5_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp6_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp7_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp8_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp9_qp s2_qp s1_qp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xcn1_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn2_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn3_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn4_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn5_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn6_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn7_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn8_qp s3_qp s2_qp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp1_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp2_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp3_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp4_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp5_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp6_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp7_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp8_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp9_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp10_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp11_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp12_qp s3_qp s2_qp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xdn1_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn2_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn3_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn4_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn5_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn6_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn7_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn8_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn9_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn10_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn11_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn12_qp out_qp s3_qp vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdp1_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp2_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp3_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp4_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp5_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp6_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp7_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp8_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp9_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp10_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp11_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp12_qp out_qp s3_qp vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u

* i-
xan1_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan2_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan3_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan4_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan5_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan6_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan7_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan8_in s1_in in_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap1_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap2_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap3_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap4_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap5_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap6_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap7_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap8_in s1_in in_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn1_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn2_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn3_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn4_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn5_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn6_in s2_in s1_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp1_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp2_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp3_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp4_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp5_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp6_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp7_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp8_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp9_in s2_in s1_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xcn1_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn2_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn3_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn4_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn5_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn6_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn7_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn8_in s3_in s2_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp1_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp2_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp3_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp4_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp5_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp6_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp7_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp8_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp9_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp10_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp11_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp12_in s3_in s2_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xdn1_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn2_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn3_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn4_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn5_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn6_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn7_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn8_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn9_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn10_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn11_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn12_in out_in s3_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdp1_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp2_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp3_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp4_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp5_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp6_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp7_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp8_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp9_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp10_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp11_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp12_in out_in s3_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u

* q-
xan1_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan2_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan3_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan4_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan5_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan6_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan7_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xan8_qn s1_qn in_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap1_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap2_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap3_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap4_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap5_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap6_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap7_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xap8_qn s1_qn in_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn1_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn2_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn3_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn4_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn5_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbn6_qn s2_qn s1_qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp1_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp2_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp3_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp4_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp5_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp6_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp7_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp8_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xbp9_qn s2_qn s1_qn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.19p ad=0.19p ps=1.38u pd=1.38u
xcn1_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn2_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn3_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn4_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn5_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn6_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn7_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcn8_qn s3_qn s2_qn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp1_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp2_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp3_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp4_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp5_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp6_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp7_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp8_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp9_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp10_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp11_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xcp12_qn s3_qn s2_qn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.285p ad=0.285p ps=1.88u pd=1.88u
xdn1_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn2_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn3_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn4_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn5_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn6_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn7_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn8_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn9_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn10_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn11_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdn12_qn out_qn s3_qn vss vss sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.38p ps=2.38u pd=2.38u
xdp1_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp2_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp3_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp4_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp5_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp6_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp7_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp8_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp9_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp10_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp11_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u
xdp12_qn out_qn s3_qn vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.57p ad=0.57p ps=3.38u pd=3.38u

.ends lo_driver
