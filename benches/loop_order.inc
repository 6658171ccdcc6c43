* ==============================================================================
* loop_order.inc  potentiostat crossing over the WE loop's crossing
* ==============================================================================
* Included after the control block that leaves the WE loop gain in lg and
* the potentiostat's in lgp, from one AC run. Prints the potentiostat's
* lowest unity crossing and its ratio to the WE loop's highest, and
* nothing when either loop has no crossing.

.control
let mw = mag(lg)
let mp = mag(lgp)
let n = length(mw)
let i = 0
let fwe = 0
let fps = 0
while i < n-1
  let a = mw[i] - 1
  let b = mw[i+1] - 1
  if a*b <= 0
    if a <> b
      let fwe = real(frequency[i]) + a/(a-b)*real(frequency[i+1]-frequency[i])
    end
  end
  let a = mp[i] - 1
  let b = mp[i+1] - 1
  if a*b <= 0
    if a <> b
      if fps = 0
        let fps = real(frequency[i]) + a/(a-b)*real(frequency[i+1]-frequency[i])
      end
    end
  end
  let i = i + 1
end
if fwe > 0
  if fps > 0
    let pstat_fc_khz = fps/1000
    let loop_order = fps/fwe
    print pstat_fc_khz
    print loop_order
  end
end
.endc
