.param ia=5m ib=6m
.param vds1=0.43 rld1=18 rls1=3 rld2=3 rd2=20

* Every probe gate sits at its own source plus vgs, so one sweep of vsweep serves all devices.
Vsupply vdd 0 {vdd}
Vsweep vgs 0 0.6

* CASE A: 5 MA, M1 240 UM, M2 120 UM
Vsa1 sa1 0 {ia*rls1}
Vda1 da1 0 {ia*rls1+vds1}
Ega1 ga1 sa1 vgs 0 1
XM1a da1 ga1 sa1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=120

Vsa2 sa2 0 {ia*(rls1+rld1)+vds1}
Vda2 da2 0 {vdd-ia*(rd2+rld2)}
Ega2 ga2 sa2 vgs 0 1
XM2a da2 ga2 sa2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=60

Vda2w da2w 0 {vdd-ia*(rd2+rld2)}
XM2aw da2w ga2 sa2 sa2 sg13_lv_nmos w=2u l=0.13u ng=1 m=60  $ isolated p-well

* CASE B: 6 MA, M1 160 UM, M2 160 UM
Vsb1 sb1 0 {ib*rls1}
Vdb1 db1 0 {ib*rls1+vds1}
Egb1 gb1 sb1 vgs 0 1
XM1b db1 gb1 sb1 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=80

Vsb2 sb2 0 {ib*(rls1+rld1)+vds1}
Vdb2 db2 0 {vdd-ib*(rd2+rld2)}
Egb2 gb2 sb2 vgs 0 1
XM2b db2 gb2 sb2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=80

Vdb2w db2w 0 {vdd-ib*(rd2+rld2)}
XM2bw db2w gb2 sb2 sb2 sg13_lv_nmos w=2u l=0.13u ng=1 m=80  $ isolated p-well

* WIDER M2 AT 6 MA
Vdb3 db3 0 {vdd-ib*(rd2+rld2)}
XM2b240 db3 gb2 sb2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=120
Vdb4 db4 0 {vdd-ib*(rd2+rld2)}
XM2b320 db4 gb2 sb2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=160

* STACKS WITH THE GATE OF M2 AT VDD
Vstacka vdd ta 0
Rda ta dsa {rd2+rld2}
XS2a dsa vdd xsa 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=60
Rlda xsa dsa1 {rld1}
XS1a dsa1 vgs ssa 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=120
Rlsa ssa 0 {rls1}

Vstackb vdd tb 0
Rdb tb dsb {rd2+rld2}
XS2b dsb vdd xsb 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=80
Rldb xsb dsb1 {rld1}
XS1b dsb1 vgs ssb 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=80
Rlsb ssb 0 {rls1}

Vstackbw vdd tbw 0
Rdbw tbw dsbw {rd2+rld2}
XS2bw dsbw vdd xsbw xsbw sg13_lv_nmos w=2u l=0.13u ng=1 m=80  $ isolated p-well
Rldbw xsbw dsbw1 {rld1}
XS1bw dsbw1 vgs ssbw 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=80
Rlsbw ssbw 0 {rls1}

.control
set num_threads=1
set devices = ( xm1a xm2a xm2aw xm1b xm2b xm2bw xm2b240 xm2b320 )
set ammeters = ( vda1 vda2 vda2w vdb1 vdb2 vdb2w vdb3 vdb4 )
set targets = ( -5m -5m -5m -6m -6m -6m -6m -6m )
set sources = ( sa1 sa2 sa2 sb1 sb2 sb2 sb2 sb2 )
set drains = ( da1 da2 da2w db1 db2 db2w db3 db4 )

foreach vds1 0.43 0.35 0.30 0.25
  foreach rld1 18 6
    alterparam vds1 = $vds1
    alterparam rld1 = $rld1
    reset
    dc vsweep 0.3 1.1 0.001
    set sweep = $curplot
    let supply = v(vdd)[0]
    echo "RUN vdd=$&supply vds1=$vds1 rld1=$rld1"
    let k = 1
    while k le 8
      set device = $devices[$&k]
      set ammeter = $ammeters[$&k]
      set target = $targets[$&k]
      set source = $sources[$&k]
      set drain = $drains[$&k]
      meas dc vgs_found find v(vgs) when i($ammeter)=$target
      set vgs_value = "$&vgs_found"
      alter vsweep dc = $vgs_value
      op
      let id = -i($ammeter)
      let vs = v($source)
      let vds = v($drain) - vs
      let vdsat = @n.{$device}.nsg13_lv_nmos[vdss]
      let gds_over_id = @n.{$device}.nsg13_lv_nmos[gds] / id
      let gm_over_id = @n.{$device}.nsg13_lv_nmos[gm] / id
      let gate = vs + v(vgs)
      let room = v(vdd) - gate

      * REPORT IN MV AND 1/V
      let id_ma = floor(id * 1e4 + 0.5) / 10
      let vs_mv = floor(vs * 1e3 + 0.5)
      let vds_mv = floor(vds * 1e3 + 0.5)
      let vgs_mv = floor(v(vgs) * 1e3 + 0.5)
      let vdsat_mv = floor(vdsat * 1e3 + 0.5)
      let gds_id = floor(gds_over_id * 100 + 0.5) / 100
      let gm_id = floor(gm_over_id * 10 + 0.5) / 10
      let gate_mv = floor(gate * 1e3 + 0.5)
      let room_mv = floor(room * 1e3 + 0.5)
      echo "ROW $vds1 $rld1 $device $&id_ma $&vs_mv $&vds_mv $&vgs_mv $&vdsat_mv $&gm_id $&gds_id $&gate_mv $&room_mv"
      destroy $curplot
      setplot $sweep
      let k = k + 1
    end
  end
end

foreach rld1 18 6
  alterparam vds1 = 0.43
  alterparam rld1 = $rld1
  reset
  dc vsweep 0.3 1.1 0.001
  let vds1_a = v(dsa1) - v(ssa)
  let vds1_b = v(dsb1) - v(ssb)
  let vds1_bw = v(dsbw1) - v(ssbw)
  meas dc stack_a find vds1_a when i(vstacka)=5m
  meas dc stack_b find vds1_b when i(vstackb)=6m
  meas dc stack_bw find vds1_bw when i(vstackbw)=6m
  let stack_a_mv = floor(stack_a * 1e3 + 0.5)
  let stack_b_mv = floor(stack_b * 1e3 + 0.5)
  let stack_bw_mv = floor(stack_bw * 1e3 + 0.5)
  echo "STACK $rld1 xs1a $&stack_a_mv xs1b $&stack_b_mv xs1bw $&stack_bw_mv"
end
.endc
