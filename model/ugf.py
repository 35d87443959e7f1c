from blocks import BENCHES, LOOP_BREAK, ROOT, open_loop_circuit, write_deck
from measure import one, run_deck, ugf_error_pct

CONTROL = """op
ac dec 50 1 1g
let adb = db(v(outn) - v(outp))
meas ac ugf_hz when adb=0 fall=1
"""

# the split miller plates float at dc while g16 is high, so every node gets 10 Gohm to ground at both gains,
# as in benches/openloop.sp
SHUNT = ".options rshunt=1e10\n"

GAINS = ((False, "g4"), (True, "g16"))


def transistors(corner, g16=False):
    level = "vdd" if g16 else "0"
    deck = write_deck(corner.dir, f"ugf_transistors_{'g16' if g16 else 'g4'}.sp",
                      "zifamp open-loop unity-gain frequency, transistors",
                      open_loop_circuit(corner, g16=level) + SHUNT, CONTROL)
    return one(run_deck(deck), "ugf_hz")


def model(corner, params_path, g16=False):
    """the verilog-a model in the same open-loop set-up, with the network and loads of the transistor deck"""
    level = "vdd" if g16 else "z"
    body = f"""
.include {params_path}
.include {ROOT / 'model' / 'zifamp_model.spice'}
.param vdd={corner.vdd} vicm={corner.vicm}
.temp {corner.temp}
.include {BENCHES / 'bench_supplies.inc'}
{LOOP_BREAK}
Vz z 0 0
Nota vdd 0 gpo gno outp outn vcmref z z z z z z z {level} zifamp_ota_m
Nfb vdd 0 inp inn gpn gnn outp outn z {level} zifamp_fbnet_m
CLp outp 0 1p
CLn outn 0 1p
{SHUNT}"""
    deck = write_deck(corner.dir, f"ugf_model_{'g16' if g16 else 'g4'}.sp",
                      "zifamp open-loop unity-gain frequency, verilog-a model", body, CONTROL)
    return one(run_deck(deck), "ugf_hz")


def compare(corner, params_path, g16=False):
    f_transistors = transistors(corner, g16)
    f_model = model(corner, params_path, g16)
    return f_model, f_transistors, ugf_error_pct(f_model, f_transistors)
