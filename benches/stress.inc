* Gate stress of the bridge, comparator-input and latch-input devices over the whole run
* gate_stress_device numbers the pairs in the order below, and the echo line names the pair.
.control
let gate_stress_v = 0
let gate_stress_device = 0
set gate_stress_by = none
let pair = vecmax(abs(v(xrectifier.gp1) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 1
  set gate_stress_by = "xrectifier.xbridge.MP1 gate-source"
end
let pair = vecmax(abs(v(xrectifier.gp1) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 2
  set gate_stress_by = "xrectifier.xbridge.MP1 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.gp2) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 3
  set gate_stress_by = "xrectifier.xbridge.MP2 gate-source"
end
let pair = vecmax(abs(v(xrectifier.gp2) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 4
  set gate_stress_by = "xrectifier.xbridge.MP2 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 5
  set gate_stress_by = "xrectifier.xbridge.MN1 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xbridge.gn1) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 6
  set gate_stress_by = "xrectifier.xbridge.MN1 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 7
  set gate_stress_by = "xrectifier.xbridge.MN2 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xbridge.gn2) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 8
  set gate_stress_by = "xrectifier.xbridge.MN2 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xrectifier.xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 9
  set gate_stress_by = "xrectifier.xbridge.MN3 gate-source"
end
let pair = vecmax(abs(v(vrect) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 10
  set gate_stress_by = "xrectifier.xbridge.MN3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xrectifier.xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 11
  set gate_stress_by = "xrectifier.xbridge.MN4 gate-source"
end
let pair = vecmax(abs(v(vrect) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 12
  set gate_stress_by = "xrectifier.xbridge.MN4 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xcompa.cg) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 13
  set gate_stress_by = "xrectifier.xcompa.MP2 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xcompa.cg) - v(xrectifier.xcompa.x1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 14
  set gate_stress_by = "xrectifier.xcompa.MP2 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xcompa.cg) - v(xrectifier.xcompa.x1b)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 15
  set gate_stress_by = "xrectifier.xcompa.MP3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 16
  set gate_stress_by = "xrectifier.xcompa.MN7 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xrectifier.xcompa.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 17
  set gate_stress_by = "xrectifier.xcompa.MN7 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xcompb.cg) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 18
  set gate_stress_by = "xrectifier.xcompb.MP2 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xcompb.cg) - v(xrectifier.xcompb.x1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 19
  set gate_stress_by = "xrectifier.xcompb.MP2 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xcompb.cg) - v(xrectifier.xcompb.x1b)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 20
  set gate_stress_by = "xrectifier.xcompb.MP3 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 21
  set gate_stress_by = "xrectifier.xcompb.MN7 gate-drain"
end
let pair = vecmax(abs(v(vrect) - v(xrectifier.xcompb.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 22
  set gate_stress_by = "xrectifier.xcompb.MN7 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xlatch.acg) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 23
  set gate_stress_by = "xrectifier.xlatch acg-ac1"
end
let pair = vecmax(abs(v(xrectifier.xlatch.acg) - v(xrectifier.xlatch.top)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 24
  set gate_stress_by = "xrectifier.xlatch acg-top"
end
let pair = vecmax(abs(v(xrectifier.xlatch.refg) - v(vrect)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 25
  set gate_stress_by = "xrectifier.xlatch refg-vrect"
end
let pair = vecmax(abs(v(xrectifier.xlatch.refg) - v(xrectifier.xlatch.top)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 26
  set gate_stress_by = "xrectifier.xlatch refg-top"
end
let pair = vecmax(abs(v(vrect) - v(xrectifier.xlatch.acl)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 27
  set gate_stress_by = "xrectifier.xlatch vrect-acl"
end
let pair = vecmax(abs(v(xrectifier.xbridge.limit) - v(ac2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 28
  set gate_stress_by = "xrectifier.xbridge.MP3 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xbridge.limit) - v(xrectifier.xbridge.gn1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 29
  set gate_stress_by = "xrectifier.xbridge.MP3 gate-source"
end
let pair = vecmax(abs(v(xrectifier.xbridge.limit) - v(ac1)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 30
  set gate_stress_by = "xrectifier.xbridge.MP4 gate-drain"
end
let pair = vecmax(abs(v(xrectifier.xbridge.limit) - v(xrectifier.xbridge.gn2)))
if pair gt gate_stress_v
  let gate_stress_v = pair
  let gate_stress_device = 31
  set gate_stress_by = "xrectifier.xbridge.MP4 gate-source"
end
echo "gate_stress_v = $&gate_stress_v"
echo "gate_stress_device = $&gate_stress_device"
echo "gate stress set by $gate_stress_by"
.endc
