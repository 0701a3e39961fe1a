* Current-steering charge pump

.subckt charge_pump up upb dn dnb rst_n vbn vctrl vdd vss

* copy of the cell current
xcopy ref_p vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um at 0.5: a twentieth of the line bias diodes, about 5 uA of the 7.7 uA pump current at the tt lock

* fixed floor from a poly resistor
xfloor_r vdd floor_n vss sky130_fd_pr__res_high_po_0p35 l=150 $ 140 kOhm: the floor reference, about 5.4 uA at tt
xfloor_d floor_n floor_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um at 1 um: small overdrive at the floor reference
xfloor_m ref_p floor_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um at 1 um: half the floor reference, about 2.7 uA of pump current at any vctrl at tt

* reference diode
xref_d ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to each source, so the pump runs at the copied current plus the floor

* cascode biases
xcasp_n casp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 um: the cell copy again, taken outside the cascoded mirrors so that no zero-current state exists
xcasp_f casp floor_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xfloor_m
xcasp_d casp casp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: eight times the source density, leaves 0.15 V on the source at ss
xcasn_p casn ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: half the pump current
xcasn_d casn casn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um at 0.6: six times the source density, leaves 0.15 V on the source

* up source
xup_src up_high ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um at 0.5: gm/ID 16 at 11 uA, saturated down to 0.15 V
xup_casc up_common casp up_high vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: 0.4 V of headroom with the source and switch at ss

* down source, copied through a second pmos and a cascoded nmos mirror
xdn_copy dn_copy ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xup_src
xdn_copy_c dn_ref casp dn_copy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xup_casc
xdn_ref_c dn_ref casn dn_ref_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdn_casc
xdn_ref dn_ref_low dn_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdn_src
xdn_src dn_low dn_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um at 0.5: gm/ID 16 at 11 uA, saturated down to 0.15 V
xdn_casc dn_common casn dn_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: vgs 0.75 V at ss leaves 0.15 V on the source

* steering switches
* Steer the up current through pfets and the down current through nfets, so that the two pairs'
* channel charge and gate coupling into vctrl have opposite signs. Identical nfet pairs put their
* channel charge into vctrl with the same sign and locked the loop 347 ps off at tt.
xup_on vctrl upb up_common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: conducts the pump current with 1.1 V vsg at ss
xup_off dummy up up_common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xup_on
xdn_on vctrl dn dn_common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: conducts the pump current with 0.9 V vgs at ss
xdn_off dummy dnb dn_common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdn_on

* dummy node held at vctrl
xbuffer vctrl dummy dn_ref vdd vss pump_buffer

* loop capacitor
xcap vctrl vss loop_cap

* reset to the shortest delay
xreset vctrl rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um at 0.5: pulls the loop capacitor to vdd within about one cycle, and leaks 0.03 nA at ff and 85 C where 2 um at 0.15 leaked 25 nA, 12 ps of lock error

.ends charge_pump
