# Bias lines that could not start

**Failed.** In the first cut of `colmox_bias`, VCN was fed by a PMOS on VGP, and the VGP branch's
NMOS cascode took its gate from VCN. After power-down both lines sat at their clamp levels.

**Cause.** Each line needed the other to carry current first.

**Fix.** VCN is fed from a copy of the VCP branch, which needs only the IDAC gate line: VGN sets
VCP, VCP feeds VCN, and VCN lets the VGP branch conduct. No line is self-biased.
