* operating point and bias windows shared by every bench

.control
op
let bias_rfin = v(rfin)
let bias_y = v(xdut.xcore.y)
let bias_rfout = v(rfout)
let bias_vbp = v(xdut.vbp)
let bias_vg1 = v(xdut.vg1)
let bias_iref = v(iref)
let supply = v(vdd)
print bias_rfin bias_y bias_rfout bias_vbp bias_vg1 bias_iref

* A failed op silently falls back to a transient one. The benches print
* figures only when bias_ok is 1.
set bias_ok = 1
if bias_rfin lt 0.15 or bias_rfin gt 0.32
  echo bias out of window: V(rfin)
  set bias_ok = 0
end
if bias_y - bias_rfin lt 0.3 or bias_y gt supply - 0.1
  echo bias out of window: V(Y)
  set bias_ok = 0
end
* the loop holds rfout near 0.4 vdd while vbp stays inside its range
if bias_rfout lt 0.3*supply or bias_rfout gt 0.5*supply
  echo bias out of window: V(rfout)
  set bias_ok = 0
end
if bias_vbp lt 0.1 or bias_vbp gt supply - 0.25
  echo bias out of window: vbp
  set bias_ok = 0
end
if bias_vg1 lt 0.55 or bias_vg1 gt supply - 0.15
  echo bias out of window: vg1
  set bias_ok = 0
end
if bias_iref lt 0.3 or bias_iref gt supply - 0.25
  echo bias out of window: V(iref)
  set bias_ok = 0
end
.endc
