gm/id tables of sg13_lv_nmos and sg13_lv_pmos

* Run from the table folder with the kit's .spiceinit beside it (make tables).
* The netlist is built with circbyline so that one run covers every corner,
* and the library name goes through a setcs variable because circbyline
* folds a literal to lower case.

.control
set num_threads=1
setcs modellib = cornerMOSlv.lib

set corners = ( tt slow fast )
set models = ( mos_tt mos_ss mos_ff )
compose temperatures values 27 0 110
set lengths = ( 500 1000 2000 4000 8000 )
set width_um = 2
set vds = 0.3

let junction_area = $width_um * 0.34e-12
let junction_perimeter = 2 * ($width_um + 0.34) * 1e-6
let width = $width_um * 1e-6
set w = "$&width"
set ad = "$&junction_area"
set pd = "$&junction_perimeter"

let corner_index = 0
foreach corner $corners
  let temperature = temperatures[corner_index]

  * sweep circuit
  circbyline gm/id sweep
  circbyline .lib $modellib $models[1]
  circbyline .options reltol=1e-4
  circbyline vgn gn 0 0
  circbyline egp gp 0 gn 0 -1
  circbyline vdn dn 0 $vds
  circbyline vdp dp 0 -$vds
  foreach length $lengths
    let l_m = $length * 1e-9
    circbyline xnmos$length dn gn 0 0 sg13_lv_nmos w=$w l=$&l_m ng=1 ad=$ad as=$ad pd=$pd ps=$pd
    circbyline xpmos$length dp gp 0 0 sg13_lv_pmos w=$w l=$&l_m ng=1 ad=$ad as=$ad pd=$pd ps=$pd
  end
  circbyline .end

  * operating-point quantities of every device
  save gn
  foreach length $lengths
    foreach type nmos pmos
      foreach quantity ids gm gds cgg
        save @n.x{$type}{$length}.nsg13_lv_{$type}[$quantity]
      end
    end
  end
  option temp=$&temperature
  dc vgn 0 1.2 0.005
  let vgs = v(gn)

  * one table per device type and corner
  foreach type nmos pmos
    set table = {$type}_{$corner}.tab
    echo "# sg13_lv_$type corner $corner temp $&temperature vds $vds w_um $width_um" > $table
    echo "l_um vgs_v id_w_a_um gm_id_v gds_id_v ft_hz" >> $table
    foreach length $lengths
      let id = abs(@n.x{$type}{$length}.nsg13_lv_{$type}[ids])
      let gm = abs(@n.x{$type}{$length}.nsg13_lv_{$type}[gm])
      let gds = abs(@n.x{$type}{$length}.nsg13_lv_{$type}[gds])
      let cgg = abs(@n.x{$type}{$length}.nsg13_lv_{$type}[cgg])
      let l_um = $length / 1000
      let id_w = id / $width_um
      let gm_id = gm / id
      let gds_id = gds / id
      let ft = gm / (2 * pi * cgg)
      let i = 0
      while i < length(vgs)
        let a = vgs[i]
        let b = id_w[i]
        let c = gm_id[i]
        let d = gds_id[i]
        let e = ft[i]
        echo "$&l_um $&a $&b $&c $&d $&e" >> $table
        let i = i + 1
      end
    end
  end

  setplot const
  remcirc
  shift models
  let corner_index = corner_index + 1
end
.endc

.end
