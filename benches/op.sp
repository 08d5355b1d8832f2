LNVGA op: overdrive and saturation margin of every signal-path device at maximum and minimum gain
.include ../design/lnvga.spice
.include common/fixture.inc
.include common/static_on.inc
vsrc src 0 dc 0
vvc vctrl 0 dc 0

.control
set num_threads=1
let lna_min = 10
let vva_min = 10
let buffer_min = 10
let margin = 0

* Balun B is off at vctrl 0, so its devices count at 1.0 V only, where it runs at full scale.
foreach vc 0 1.0
  alter vvc dc = $vc
  op
  echo "vctrl $vc: device, V_GS - V_th, V_DS - V_dsat, I_D"

  foreach dev xm1 xm3 xm2b xm2a xmc
    let overdrive = @n.xdut.xlna.xcore.{$dev}.nsg13_lv_nmos[vgs] - @n.xdut.xlna.xcore.{$dev}.nsg13_lv_nmos[vth]
    let margin = @n.xdut.xlna.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xlna.xcore.{$dev}.nsg13_lv_nmos[vdss]
    let current = @n.xdut.xlna.xcore.{$dev}.nsg13_lv_nmos[ids]
    echo "lna $dev $&overdrive $&margin $&current"
    if margin < lna_min
      let lna_min = margin
    end
  end
  let overdrive = abs(@n.xdut.xlna.xcore.xmp.nsg13_lv_pmos[vgs]) - abs(@n.xdut.xlna.xcore.xmp.nsg13_lv_pmos[vth])
  let margin = abs(@n.xdut.xlna.xcore.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xlna.xcore.xmp.nsg13_lv_pmos[vdss])
  let current = abs(@n.xdut.xlna.xcore.xmp.nsg13_lv_pmos[ids])
  echo "lna xmp $&overdrive $&margin $&current"
  if margin < lna_min
    let lna_min = margin
  end

  set baluns = ( xba )
  if $vc > 0.5
    set baluns = ( xba xbb )
  end
  foreach balun $baluns
    foreach dev xm4 xm5 xm6 xm7 xm8 xm9
      let overdrive = @n.xdut.xvva.xcore.{$balun}.{$dev}.nsg13_lv_nmos[vgs] - @n.xdut.xvva.xcore.{$balun}.{$dev}.nsg13_lv_nmos[vth]
      let margin = @n.xdut.xvva.xcore.{$balun}.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xvva.xcore.{$balun}.{$dev}.nsg13_lv_nmos[vdss]
      let current = @n.xdut.xvva.xcore.{$balun}.{$dev}.nsg13_lv_nmos[ids]
      echo "vva $balun $dev $&overdrive $&margin $&current"
      if margin < vva_min
        let vva_min = margin
      end
    end
  end

  foreach dev xfp xfn xtp xtn
    let overdrive = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vgs] - @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vth]
    let margin = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[vdss]
    let current = @n.xdut.xbuf.{$dev}.nsg13_lv_nmos[ids]
    echo "buffer $dev $&overdrive $&margin $&current"
    if margin < buffer_min
      let buffer_min = margin
    end
  end
  destroy all
end

let lna_margin_mv = lna_min * 1e3
let vva_margin_mv = vva_min * 1e3
let buffer_margin_mv = buffer_min * 1e3
let sat_margin_min_mv = min(min(lna_margin_mv, vva_margin_mv), buffer_margin_mv)
echo "lna_margin_mv = $&lna_margin_mv"
echo "vva_margin_mv = $&vva_margin_mv"
echo "buffer_margin_mv = $&buffer_margin_mv"
echo "sat_margin_min_mv = $&sat_margin_min_mv"
.endc
.end
