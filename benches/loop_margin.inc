* ==============================================================================
* loop_margin.inc  phase margin at the worst unity crossing of lg
* ==============================================================================
* Included after the control block that leaves the loop gain in lg. Prints
* nothing when there is no crossing, so the bench then has no figure.

.control
let mg = mag(lg)
let phd = 180/pi*cph(lg)
let n = length(mg)
let i = 0
let ncr = 0
let worst = 1000
let fworst = 0
* every unity crossing, interpolated; margin wrapped to -180..180 degrees
while i < n-1
  let a = mg[i] - 1
  let b = mg[i+1] - 1
  if a*b <= 0
    if a <> b
      let t = a/(a-b)
      let p = phd[i] + t*(phd[i+1]-phd[i]) + 180
      let p = p - 360*floor((p+180)/360)
      let fc = real(frequency[i]) + t*real(frequency[i+1]-frequency[i])
      let ncr = ncr + 1
      if p < worst
        let worst = p
        let fworst = fc
      end
    end
  end
  let i = i + 1
end
if ncr > 0
  let pm_deg = worst
  let fc_khz = fworst/1000
  print pm_deg
  print fc_khz
end
.endc
