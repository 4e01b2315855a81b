* operating point and bias windows shared by every bench

.control
op
let bias_rfin = v(rfin)
let bias_y = v(xdut.xcore.y)
let bias_s = v(xdut.xcore.s)
let bias_vg1 = v(xdut.vg1)
let bias_iref = v(iref)
let supply = v(vdd)
print bias_rfin bias_y bias_s bias_vg1 bias_iref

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
if bias_s lt 0.22 or bias_s gt 0.6
  echo bias out of window: V(S)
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
