#!/usr/bin/env python3.13
"""The KLayout side of tests/test_check_inputs.py (python3.13 with the klayout module): draws the clean inputs
the test then removes or garbles, and calls the layout checks on what the test prepared. The tool runs of
flow/check_steps.py and flow/layout_check.py are replaced here by a stand-in that writes a given report and
exits with a given code: no DRC, LVS, Magic or Netgen run happens.

  python3.13 tests/check_inputs_k13.py draw DIR
        DIR/gate_block.gds (tests/gate_boundary_k13.py's block), DIR/macro.gds + macro.lef (a 20 x 10 um macro
        nlcm_ota_lefcase with the six pins, as that file draws it), DIR/tile.gds + tile.lef (a one-channel tile
        macro nlcm_tile_case), DIR/cell/ (a cell nlcm_ota_case with its .gds, .cdl and .spice for
        flow/layout_check.py)
  python3.13 tests/check_inputs_k13.py run CASES.json RESULTS.json
        CASES: [{"name", "gate", "args"}]; RESULTS: {name: the check's problems (a list) | a record (dict) |
        {"error": "..."} when the check stopped on an error of its own}
"""
import contextlib
import io
import json
import shutil
import sys
import tempfile
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))
sys.path.insert(1, str(HERE))

import gate_boundary_k13 as gb  # noqa: E402  (the block and macro drawings)

W, H = 20000, 10000
MACRO_PINS = {"vdd": [(1000, 0, 1500, H)], "vss": [(W - 1500, 0, W - 1000, H)], "inp": [(0, 3000, 500, 3500)],
              "inn": [(W - 500, 6000, W, 6500)], "out": [(8000, 0, 8500, 500)], "ibias": [(12000, H - 500, 12500, H)]}
TILE_PINS = {"vdd": [(1000, 0, 1500, H)], "vss": [(W - 1500, 0, W - 1000, H)], "in0p": [(0, 3000, 500, 3500)],
             "in0n": [(0, 5000, 500, 5500)], "out0": [(W - 500, 6000, W, 6500)], "ibias": [(12000, H - 500, 12500, H)]}
CELL = "nlcm_ota_case"


def draw(d):
    d = Path(d)
    gb.draw_block(d / "gate_block.gds")
    gb.draw_macro(d / "macro.gds", d / "macro.lef", "nlcm_ota_lefcase", W, H, MACRO_PINS)
    gb.draw_macro(d / "tile.gds", d / "tile.lef", "nlcm_tile_case", W, H, TILE_PINS)
    (d / "cell").mkdir(exist_ok=True)
    gb.draw_macro(d / "cell" / f"{CELL}.gds", d / "cell" / f"{CELL}.lef", CELL, W, H, MACRO_PINS)
    for ext in ("cdl", "spice"):
        (d / "cell" / f"{CELL}.{ext}").write_text(f"* {CELL}\n")


def stand_in(writes):
    """A stand-in for check_steps.run: by the tool's name (cmd[0], or the script for python3.13), copy the
    files given for it into the run folder, write its log and return its exit code. writes: {tool: {"rc": int,
    "files": {name in the folder: source path}, "text": {name: text}, "log": the log's text}}."""
    def run(cmd, log, env=None, cwd=None):
        tool = Path(cmd[1]).name if cmd[0] == "python3.13" else cmd[0]
        w = writes[tool]
        folder = Path(cwd) if cwd else Path(log).parent
        Path(log).write_text(w.get("log", f"stand-in for {tool}\n"))
        for name, src in w.get("files", {}).items():
            shutil.copy(src, folder / name)
        for name, text in w.get("text", {}).items():
            (folder / name).write_text(text)
        return w["rc"], 0.0
    return run


def fake_kit(d):
    """The one kit file netgen_lvs copies (its setup, unread by the stand-in)."""
    ihp = Path(d) / "kit"
    (ihp / "libs.tech/netgen").mkdir(parents=True, exist_ok=True)
    (ihp / "libs.tech/netgen/ihp-sg13g2_setup.tcl").write_text("# stand-in\n")
    return ihp


def run_case(c, d):
    g, args = c["gate"], c.get("args", [])
    if g == "lvs":
        import lvs_check
        return lvs_check.judge(*args)
    if g == "gr1":
        import guard_ring_check
        return guard_ring_check.check(*args)[0]
    if g == "mc1":
        import matching_check
        probs, info = matching_check.check(*args)
        return {"problems": probs, "sets": sorted(info.get("sets", {}))}
    if g == "lef":
        import lef_check
        return lef_check.check(*args)
    if g == "tile_lef":
        import tile_lef_check
        return tile_lef_check.check(args[0], args[1], args[2], int(args[3]))
    if g == "cli":  # a check's command line: {"rc", "out"}
        import importlib
        mod = importlib.import_module(args[0])
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
            try:
                rc = mod.main(args[1:])
            except SystemExit as e:
                rc = e.code
        return {"rc": rc, "out": out.getvalue()}
    if g == "klayout_lvs":  # check_steps.klayout_lvs with the kit's run replaced: args = [rc, lvsdb or None]
        import check_steps
        rc, db = args
        rd = Path(d, c["name"])
        files = {f"{CELL}.lvsdb": db} if db else {}
        with mock.patch.object(check_steps, "run", stand_in({"run_lvs.py": {"rc": rc, "files": files}})):
            return check_steps.klayout_lvs(Path(d, "kit"), Path("x.gds"), Path("x.cdl"), CELL, rd)[0]
    if g == "netgen_lvs":  # args = [magic rc, magic writes its done line, netgen rc, report or None, json or None]
        import check_steps
        mrc, done, nrc, out, js = args
        rd = Path(d, c["name"])
        magic = {"rc": mrc, "text": {f"{CELL}_magic.spice": "* extracted\n",
                                     "magic.log": f"MAGIC-LVS-DONE {CELL}\n" if done else "stopped\n"}}
        files = {k: v for k, v in (("netgen.out", out), ("netgen.json", js)) if v}
        with mock.patch.object(check_steps, "run", stand_in({"magic": magic, "netgen": {"rc": nrc, "files": files}})):
            return check_steps.netgen_lvs(fake_kit(d), Path("x.gds"), Path("x.spice"), CELL, rd)[0]
    if g == "layout_drc":  # flow/layout_check.py main, DRC only, the kit's run replaced: args = [rc, [reports]]
        import layout_check
        rc, reports = args
        cell_dir = Path(d, c["name"])
        shutil.copytree(Path(c["cell_dir"]), cell_dir)
        files = {f"r{i}_{Path(r).name}": r for i, r in enumerate(reports)}
        argv = ["layout_check.py", "--dir", str(cell_dir), "--cell", CELL, "--checks", "drc", "--ihp", str(Path(d, "kit")),
                "--json", str(cell_dir / "layout.json")]
        # the kit's run_drc.py logs its verdict line before exit 0 / exit 1 (flow/block_drc.py KIT_VERDICT, which
        # layout_check's DRC step requires); other exits log none
        log = {0: "KLayout DRC Check Passed\n", 1: "KLayout DRC Check Failed\n"}.get(rc, "")
        with mock.patch.object(layout_check, "run", stand_in({"run_drc.py": {"rc": rc, "files": files, "log": log}})), \
                mock.patch.object(sys, "argv", argv), contextlib.redirect_stdout(io.StringIO()):
            code = layout_check.main()
        rec = json.loads((cell_dir / "layout.json").read_text())
        return {"exit": code, **{k: rec.get(k) for k in ("passed", "drc_errors", "drc_rules", "drc_problems", "drc_exit")}}
    raise ValueError(f"unknown gate {g!r}")


def main(argv):
    if argv[:1] == ["draw"] and len(argv) == 2:
        draw(argv[1])
        return 0
    if argv[:1] != ["run"] or len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    cases = json.loads(Path(argv[1]).read_text())
    out = {}
    with tempfile.TemporaryDirectory() as d:
        for c in cases:
            try:
                out[c["name"]] = run_case(c, d)
            except Exception as e:  # noqa: BLE001 - reported to the test, which fails on it
                out[c["name"]] = {"error": f"{type(e).__name__}: {e}"}
    Path(argv[2]).write_text(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
