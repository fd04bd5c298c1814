Beta-multiplier reference spread, strong and weak inversion

.include corner.inc

* RPPD SEGMENT
.subckt rppd_segment plus minus
xbody plus minus 0 rppd w=1u l=2u b=0
.ends

* STRONG INVERSION
vsupply_strong supply_strong 0 {vdd}
xstrong_n1 strong_gate_n strong_gate_n 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xstrong_n2 strong_gate_p strong_gate_n strong_tail 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xstrong_p1 strong_gate_n strong_gate_p supply_strong supply_strong sg13_lv_pmos w=4u l=1u ng=1 m=4
xstrong_p2 strong_gate_p strong_gate_p supply_strong supply_strong sg13_lv_pmos w=4u l=1u ng=1 m=4
xstrong_r1 strong_tail strong_r1 rppd_segment
xstrong_r2 strong_r1 strong_r2 rppd_segment
xstrong_r3 strong_r2 strong_r3 rppd_segment
xstrong_r4 strong_r3 strong_r4 rppd_segment
xstrong_r5 strong_r4 strong_r5 rppd_segment
xstrong_r6 strong_r5 strong_r6 rppd_segment
xstrong_r7 strong_r6 strong_r7 rppd_segment
xstrong_r8 strong_r7 strong_r8 rppd_segment
xstrong_r9 strong_r8 strong_r9 rppd_segment
xstrong_r10 strong_r9 strong_r10 rppd_segment
xstrong_r11 strong_r10 strong_r11 rppd_segment
xstrong_r12 strong_r11 strong_r12 rppd_segment
xstrong_r13 strong_r12 strong_r13 rppd_segment
xstrong_r14 strong_r13 strong_r14 rppd_segment
xstrong_r15 strong_r14 0 rppd_segment

* WEAK INVERSION
vsupply_weak supply_weak 0 {vdd}
xweak_n1 weak_gate_n weak_gate_n 0 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=20
xweak_n2 weak_gate_p weak_gate_n weak_tail 0 sg13_lv_nmos w=10u l=0.5u ng=1 m=80
xweak_p1 weak_gate_n weak_gate_p supply_weak supply_weak sg13_lv_pmos w=4u l=1u ng=1 m=4
xweak_p2 weak_gate_p weak_gate_p supply_weak supply_weak sg13_lv_pmos w=4u l=1u ng=1 m=4
xweak_r1 weak_tail weak_r1 rppd_segment
xweak_r2 weak_r1 weak_r2 rppd_segment
xweak_r3 weak_r2 weak_r3 rppd_segment
xweak_r4 weak_r3 weak_r4 rppd_segment
xweak_r5 weak_r4 weak_r5 rppd_segment
xweak_r6 weak_r5 weak_r6 rppd_segment
xweak_r7 weak_r6 0 rppd_segment

* RESISTOR PROBES
vprobe_segment probe_segment 0 0.1
xprobe_segment probe_segment 0 rppd_segment
vprobe_long probe_long 0 0.1
xprobe_long probe_long 0 0 rppd w=1u l=20u b=0

* Both references also have a zero-current state, and no start-up branch is drawn here.
.nodeset v(strong_gate_n)=0.55 v(strong_gate_p)=0.7 v(weak_gate_n)=0.18 v(weak_gate_p)=0.7

.control
set num_threads=1
op

let strong_ref = @n.xstrong_n2.nsg13_lv_nmos[ids]
let strong_mirror = @n.xstrong_n1.nsg13_lv_nmos[ids]
let strong_gm_id = @n.xstrong_n1.nsg13_lv_nmos[gm] / strong_mirror
let weak_ref = @n.xweak_n2.nsg13_lv_nmos[ids]
let weak_mirror = @n.xweak_n1.nsg13_lv_nmos[ids]
let weak_gm_id = @n.xweak_n1.nsg13_lv_nmos[gm] / weak_mirror
let segment_ohm = -0.1 / i(vprobe_segment)
let long_ohm = -0.1 / i(vprobe_long)
let strong_chain_ohm = v(strong_tail) / strong_ref
let weak_chain_ohm = v(weak_tail) / weak_ref

echo result strong $&strong_ref $&strong_mirror $&strong_gm_id $&strong_chain_ohm $&v(strong_gate_p)
echo result weak $&weak_ref $&weak_mirror $&weak_gm_id $&weak_chain_ohm $&v(weak_gate_p)
echo result rppd $&segment_ohm $&long_ohm
.endc

.end
