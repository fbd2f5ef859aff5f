Coupling in the drawn core's routing channels
=============================================

The first drawing of the switch quad ran its ten signal tracks (rf_p, rf_n, the four baseband nets and the four gates) side by side on Metal3 at a 1 um pitch. The extraction gave each gate about 15.8 fF to each neighbouring gate track, so the inner gates had two such neighbours and the outer gates one, and g_ip lay beside bb_in with 15.7 fF. Two gates whose edges are a quarter period apart then load each other differently from phase to phase, which is a systematic I/Q error added by the layout, and each gate edge was coupled into one TIA input only. The divider's channel had the same fault on a smaller scale, with 3.8 fF from ck to out_qn and 0.5 fF from ck to out_ip.

A vss track now lies between every two signal tracks of each channel, and the shields are joined at both ends on Metal4. Every track spans the whole channel, so each phase carries the same length of wire. The four gate nets extract to 49.5 to 49.7 fF in total, with at most 1.5 fF between two gates, which comes from the gate bars of neighbouring switches and not from the channel.
