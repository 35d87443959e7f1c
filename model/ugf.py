from blocks import BENCHES, LOOP_BREAK, ROOT, open_loop_circuit, write_deck
from measure import one, run_deck, ugf_error_pct

CONTROL = """op
ac dec 50 1 1g
let adb = db(v(outn) - v(outp))
meas ac ugf_hz when adb=0 fall=1
"""


def transistors(corner):
    deck = write_deck(corner.dir, "ugf_transistors.sp", "zifamp open-loop unity-gain frequency, transistors",
                      open_loop_circuit(corner), CONTROL)
    return one(run_deck(deck), "ugf_hz")


def model(corner, params_path):
    """the verilog-a model in the same open-loop set-up, with the network and loads of the transistor deck"""
    body = f"""
.include {params_path}
.include {ROOT / 'model' / 'zifamp_model.spice'}
.param vdd={corner.vdd} vicm={corner.vicm}
.temp {corner.temp}
.include {BENCHES / 'bench_supplies.inc'}
{LOOP_BREAK}
Vz z 0 0
Nota vdd 0 gpo gno outp outn vcmref z z z z z z z z zifamp_ota_m
Nfb vdd 0 inp inn gpn gnn outp outn z z zifamp_fbnet_m
CLp outp 0 1p
CLn outn 0 1p
"""
    deck = write_deck(corner.dir, "ugf_model.sp", "zifamp open-loop unity-gain frequency, verilog-a model", body,
                      CONTROL)
    return one(run_deck(deck), "ugf_hz")


def compare(corner, params_path):
    f_transistors = transistors(corner)
    f_model = model(corner, params_path)
    return f_model, f_transistors, ugf_error_pct(f_model, f_transistors)
