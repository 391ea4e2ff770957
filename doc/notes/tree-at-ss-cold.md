# Weak tree switches at ss_cold mid-code

At ss_cold (1.62 V, -40 C) and mid-code both devices of each transmission gate were near threshold. The tree path diagnostic (benches/diagnostics/path.sp) measured 2.85 MOhm from tap 512 to the tree output, 130 kOhm at code 0 and 1.54 MOhm at code 1023, against 22, 37 and 82 kOhm at tt, and every whole-DAC operating point at ss_cold needed gmin stepping. A codes run there took about 30 minutes.

Cause: the NMOS bodies were on vss and the PMOS n-wells on vsw, so with the source at 0.875 V each device carried up to 0.9 V of body bias on top of the cold, slow threshold.

Fix: the tree's NMOS sit in a deep n-well with their p-well on tap[0], and the PMOS n-well and the deep n-well are on tap[1024]. No switch then sees more than 0.25 V of body bias. With 1 um switches the path at ss_cold was still 298 kOhm at mid-code, so the switches are 3 um wide, which gives 11, 67 and 163 kOhm at codes 0, 512 and 1023. Wider switches were tried first with the bodies where they were: 2 um with the n-wells alone on tap[1024] still gave 570 kOhm at mid-code.
