import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
LSB = 0.977e-3             # at VOUT
HOLD_FARAD = 4e-12
TAP = 128                  # code 512, V_REF = 0.375 V, the middle of the string
LEVEL = 0.375
ROWS, COLUMNS = 17, 16

# Block of each top-level instance, by noise run. Everything else is the output buffer's.
SAMPLED, HELD = "sampled", "held"
BLOCKS = {(SAMPLED, "xstring"): "string", (SAMPLED, "xtapsel"): "tapsel",
          (SAMPLED, "xsbuf"): "sbuf", (SAMPLED, "xbias"): "bias", (HELD, "xbias"): "bias"}
BLOCKS.update({(SAMPLED, name): "rc" for name in ("xr1", "xr2", "xr3", "xr4", "xr5", "xstop", "xsbot")})

# Poly resistors are sky130_fd_pr__res_high_po, whose body and heads are rbody and rhead.
POLY = re.compile(r"\.(rbody|rhead)$")

DECK = """\
Katri noise at a held level: string, tap matrix, string buffer, RC and output buffer

.include {header}
.include {netlist}

* KLU has no noise analysis, and [spice] sets it for every run
.option sparse

* SUPPLIES AND BIAS
vdda vdda 0 {{vdd}}
vssa vssa 0 0
ven en 0 {{vdd}}
ibias vdda ibias 10u
xbias vdda vssa ibias en ib_sbuf ib_obuf ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 katri_bias
vcmp0 ib_cmp0 vdda 0
vcmp1 ib_cmp1 vdda 0
vcmp2 ib_cmp2 vdda 0
vcmp3 ib_cmp3 vdda 0

* STRING AND TAP MATRIX
* The references are noiseless here, because their noise belongs to the pins' sources.
vrefl vrefl_src 0 0.125 ac 1
rrefl vrefl_src t0 50 noisy=0
vrefh vrefh_src 0 0.625
rrefh vrefh_src t256 50 noisy=0
xstring {taps} vssa katri_string
{selects}
xtapsel {taps} {select_nets} va vssa katri_tapsel

* CONVERSION PATH
* R and C_X as in katri_core: five res_high_po units, S_top, the MIM units and S_bot.
xsbuf vdda vssa en ib_sbuf va vb katri_sbuf
xr1 r1 vb vssa sky130_fd_pr__res_high_po W=1.41 L=18 mult=1 m=1
xr2 r2 r1 vssa sky130_fd_pr__res_high_po W=1.41 L=18 mult=1 m=1
xr3 r3 r2 vssa sky130_fd_pr__res_high_po W=1.41 L=18 mult=1 m=1
xr4 r4 r3 vssa sky130_fd_pr__res_high_po W=1.41 L=18 mult=1 m=1
xr5 x r4 vssa sky130_fd_pr__res_high_po W=1.41 L=18 mult=1 m=1
xstop x vdda ta vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
{capacitor_x}
xsbot ba vdda vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0

* HOLD PATH
* C_Y holds H through S_out. The DC path to the held level is noiseless and far below 1 kHz.
vhold hs 0 {level} ac 1
rhold hs ty 1g noisy=0
{capacitor_y}
xsboty by vdda vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xsout ty vdda h vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xobuf vdda vssa en ib_obuf h vout katri_obuf
cload vout 0 5p

.control
set num_threads=1

* OPERATING POINT AND GAIN OF THE OUTPUT BUFFER
dc vhold {level_low} {level_high} 0.002
let gain = (v(vout)[1] - v(vout)[0]) / 0.002
echo "obuf_gain = $&gain"
op
echo "va_v = $&v(va)"
echo "ta_v = $&v(ta)"
echo "vout_v = $&v(vout)"

* SAMPLED PATH
* What is held is the voltage across C_X, sampled over its whole spectrum above 1 kHz.
noise v(ta, ba) vrefl dec 20 1k 1g 1
setplot noise2
echo "BEGIN sampled"
print all
echo "END sampled"

* OUTPUT BUFFER
noise v(vout) vhold dec 20 1k 10meg 1
setplot noise4
echo "BEGIN output"
print all
echo "END output"
rusage time
.endc
.end
"""


def fail(message):
    print(f"noise: {message}", file=sys.stderr)
    sys.exit(1)


def capacitor(name, top, bottom):
    # Four 22.2 um units and one 9.25 um trim unit, as C_A and C_B
    units = [f"x{name}{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1"
             for index in range(1, 5)]
    units.append(f"x{name}t {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W=9.25 L=9.25 MF=1 m=1")
    return "\n".join(units)


def deck(header, netlist):
    taps = " ".join(f"t{index}" for index in range(257))
    rows = [f"row{index}" for index in range(ROWS)]
    columns = [f"col{index}" for index in range(COLUMNS)]
    selects = []
    for net in rows + columns:
        on = net in (f"row{TAP // 16}", f"col{TAP % 16}")
        selects.append(f"v{net} {net} 0 {{vdd}}" if on else f"v{net} {net} 0 0")
    return DECK.format(
        header=header, netlist=netlist, taps=taps, selects="\n".join(selects),
        select_nets=" ".join(rows + columns), level=LEVEL, level_low=LEVEL - 0.001,
        level_high=LEVEL + 0.001, capacitor_x=capacitor("cx", "ta", "ba"),
        capacitor_y=capacitor("cy", "ty", "by"))


def section(log, name):
    match = re.search(rf"^BEGIN {name}$(.*?)^END {name}$", log, re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"the {name} noise run printed nothing")
    values = {}
    for key, value in re.findall(r"^onoise_total(\S*) = (\S+)$", match.group(1), re.MULTILINE):
        values[key.lstrip("_.")] = float(value)
    total = values.pop("", None)
    if total is None or not math.isfinite(total) or total <= 0:
        fail(f"the {name} run gives an output noise of {total}")
    # A device's own line is the prefix of its noise sources' lines (rbody_thermal, msky...id).
    devices = {}
    for device, value in values.items():
        if any(other.startswith(device + "_") or other.startswith(device + ".")
               for other in values if other != device):
            devices[device] = value ** 2
    summed = sum(devices.values())
    if abs(summed - total ** 2) > 0.01 * total ** 2:
        fail(f"the {name} run's devices add up to {math.sqrt(summed):.4g} V, its total is {total:.4g} V")
    return total ** 2, devices


def number(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if not match:
        fail(f"no {name} in the ngspice log")
    value = float(match.group(1))
    if not math.isfinite(value):
        fail(f"{name} is {value}")
    return value


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    path = work / "noise.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "noise.log").write_text(log)
    if run.returncode != 0 or re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE):
        print(log[-3000:], file=sys.stderr)
        fail("ngspice failed")

    gain = number(log, "obuf_gain")
    if not 1.8 < gain < 2.2:
        fail(f"the output buffer's gain is {gain}, not about 2")
    sampled, sampled_devices = section(log, "sampled")
    output, output_devices = section(log, "output")

    # SAMPLED NOISE
    # The RC's own devices are counted as kT/C of the hold capacitor, and their .noise figure
    # is only printed beside it as a check.
    blocks = {}
    for analysis, devices in ((SAMPLED, sampled_devices), (HELD, output_devices)):
        scale = gain ** 2 if analysis == SAMPLED else 1
        for device, power in devices.items():
            block = BLOCKS.get((analysis, device.split(".")[1]), "obuf")
            blocks[block] = blocks.get(block, 0) + scale * power
    ktc = gain ** 2 * BOLTZMANN * kelvin / HOLD_FARAD
    if abs(math.sqrt(blocks["rc"] / ktc) - 1) > 0.25:
        fail(f"the RC's own .noise, {1e6 * math.sqrt(blocks['rc']):.1f} uV, is not kT/C")

    # AT VOUT
    # The held level reaches VOUT through the buffer's gain, and the buffer's own noise is
    # taken in the band at VOUT.
    total = sum(power for block, power in blocks.items() if block != "rc") + ktc
    out_uv = 1e6 * math.sqrt(total)

    # POLY RESISTORS
    poly = gain ** 2 * sum(power for device, power in sampled_devices.items() if POLY.search(device))
    poly += sum(power for device, power in output_devices.items() if POLY.search(device))
    if poly <= 0:
        fail("the poly resistors make no noise")

    print(f"obuf_gain = {gain:.4f}")
    for block in ("string", "tapsel", "sbuf", "bias", "rc", "obuf"):
        print(f"{block}_uv = {1e6 * math.sqrt(blocks.get(block, 0)):.2f}")
    print(f"ktc_uv = {1e6 * math.sqrt(ktc):.2f}")
    print(f"poly_share_pct = {100 * poly / (gain ** 2 * sampled + output):.1f}")
    print(f"out_uv = {out_uv:.2f}")
    print(f"out_lsb = {out_uv * 1e-6 / LSB:.4f}")


if __name__ == "__main__":
    main()
