* ==============================================================================
* vgate_search.inc  mirror gate voltages for a list of WE currents
* ==============================================================================
* Included after a control block that ran `dc vg ...` with WE held and set
* the vector itargets. Leaves vgsets, the interpolated VG at which the WE
* current reaches each target, and nfound, how many were reached.

.control
let iwe_dc = i(vwe)
let vg_dc = v(gate_s)
let ndc = length(iwe_dc)
let ntg = length(itargets)
let vgsets = itargets * 0
let nfound = 0
let j = 0
while j < ntg
  let k = 0
  let hit = 0
  while k < ndc - 1
    let ia = iwe_dc[k] - itargets[j]
    let ib = iwe_dc[k+1] - itargets[j]
    if hit = 0
      if ia*ib <= 0
        if ia <> ib
          let vgsets[j] = vg_dc[k] + ia/(ia-ib)*(vg_dc[k+1]-vg_dc[k])
          let hit = 1
          let nfound = nfound + 1
        end
      end
    end
    let k = k + 1
  end
  let j = j + 1
end
.endc
