"""cap_match: Creset/CDS against Cint on the drawn core, each as the capacitance between its two nets by .ac.

Cint is the capacitance between the core's VINT and IN pins; Creset/CDS the one between the inner nets PB
(plate B, top) and PA (plate A, bottom). So that a source can reach PB and PA, the core's netlist is copied
with those two nets added to its ports (on the extracted core they keep their names, xctia_pb and
xctia_pa). Each capacitance is the current into one net, held at AC ground, for 1 V at the other, every
other pin held too: the capacitance between the two nets alone, parasitic coupling included. At 1 MHz:
the off switches and the biased-off amplifiers leak at ff_hot, which at 100 kHz took 0.8 fF off Cint's reading
(1.24 % against 0.24 % at 1 MHz, hand runs of this deck at ff_hot on the extracted core).
Prints cint_ff, creset_ff and mismatch_pct = |Creset / Cint - 1| in %. Run by signoff as a command bench.
"""
import os
import re
import subprocess
import sys

work = os.environ["SIGNOFF_DIR"]
text = open(os.environ["SIGNOFF_NETLIST"]).read()
if re.search(r"(?i)\bxctia_pb\b", text):  # the extracted core, flat
    text = re.sub(r"(?im)^(\.subckt\s+core\s.*)$", r"\1 xctia_pb xctia_pa", text, count=1)
else:  # the schematic: bring PB and PA out of ctia and through core
    text = re.sub(r"(?im)^(\.subckt\s+ctia\s.*)$", r"\1 PB PA", text, count=1)
    text = re.sub(r"(?im)^(xctia\s.*\sctia)\s*$", lambda m: m[1][:-len("ctia")] + "xctia_pb xctia_pa ctia", text, count=1)
    text = re.sub(r"(?im)^(\.subckt\s+core\s.*)$", r"\1 xctia_pb xctia_pa", text, count=1)
open(os.path.join(work, "core_plates.spice"), "w").write(text)

vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
deck = f"""cap_match: capacitance between PB and PA against that between VINT and IN
.include {os.environ["SIGNOFF_HEADER"]}
.include core_plates.spice
* the OTA and the comparator off (VBN low, VBP high); switches open; plates and pins held at VREF
Xc IN VOUT VINT VREF VTH INIT PHI_P PHI_A PHI_D CHP CHN COMP VBN VBP VCN VCP VDD VSS PB PA core
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREF 0 0.7
Vth VTH 0 0.5
Vin IN 0 0.7
Vint VINT 0 0.7 ac 0
Vpb PB 0 0.7 ac 0
Vpa PA 0 0.7
Vinit INIT 0 0
Vphp PHI_P 0 0
Vpha PHI_A 0 0
Vphd PHI_D 0 0
Vchp CHP 0 0
Vchn CHN 0 {vdd}
Vbn VBN 0 0
Vbp VBP 0 {vdd}
Vcn VCN 0 0.4
Vcp VCP 0 0.8
Rout VOUT 0 1e9
Rcomp COMP 0 1e9
.control
set num_threads=1
alter vint acmag=1
ac lin 1 1meg 1meg
let cint = abs(imag(i(vin))) / (2 * pi * 1e6)
alter vint acmag=0
alter vpb acmag=1
ac lin 1 1meg 1meg
let creset = abs(imag(ac2.i(vpa))) / (2 * pi * 1e6)
let cint_ff = ac1.cint * 1e15
let creset_ff = creset * 1e15
let mismatch_pct = abs(creset / ac1.cint - 1) * 100
print cint_ff creset_ff mismatch_pct
.endc
.end
"""
open(os.path.join(work, "cap_match.sp"), "w").write(deck)
run = subprocess.run(["ngspice", "-b", "cap_match.sp"], cwd=work, capture_output=True, text=True)
open(os.path.join(work, "cap_match.log"), "w").write(run.stdout + run.stderr)
figures = dict(re.findall(r"(?m)^(cint_ff|creset_ff|mismatch_pct)\s*=\s*(\S+)", run.stdout))
if run.returncode or len(figures) < 3 or re.search(r"(?im)^error", run.stdout + run.stderr):
    sys.stderr.write(run.stdout[-3000:] + run.stderr[-2000:])
    sys.exit(1)
for name in ("cint_ff", "creset_ff", "mismatch_pct"):
    print(f"{name} = {float(figures[name]):.6g}")
