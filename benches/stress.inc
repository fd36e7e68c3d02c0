* Gate stress of the bridge, comparator-input and latch-input devices over the whole run
* Each pair is a device's gate against its source or drain; stress is their running elementwise maximum.
.control
let stress = abs(v(xrectifier.gp1) - v(vrect))
let pair = abs(v(xrectifier.gp1) - v(ac1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.gp2) - v(vrect))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.gp2) - v(ac2))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xbridge.gn1) - 0)
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xbridge.gn1) - v(ac1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xbridge.gn2) - 0)
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xbridge.gn2) - v(ac2))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(xrectifier.xbridge.gn1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(ac2))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(xrectifier.xbridge.gn2))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(ac1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompa.cg) - v(ac1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompa.cg) - v(xrectifier.xcompa.x1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompa.cg) - v(xrectifier.xcompa.x1b))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(xrectifier.xcompa.acl))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompb.cg) - v(ac2))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompb.cg) - v(xrectifier.xcompb.x1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xcompb.cg) - v(xrectifier.xcompb.x1b))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(xrectifier.xcompb.acl))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xlatch.acg) - v(ac1))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xlatch.acg) - v(xrectifier.xlatch.top))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xlatch.refg) - v(vrect))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(xrectifier.xlatch.refg) - v(xrectifier.xlatch.top))
let stress = stress + (pair - stress) * (pair gt stress)
let pair = abs(v(vrect) - v(xrectifier.xlatch.acl))
let stress = stress + (pair - stress) * (pair gt stress)
let gate_stress_v = vecmax(stress)
echo "gate_stress_v = $&gate_stress_v"
.endc
