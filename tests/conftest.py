"""Shared set-up for the tests of the command benches."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def command_bench(name, tmp_path, monkeypatch):
    """benches/NAME.py loaded afresh, with no top deck, an empty model header and tmp_path as its run folder."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "TOP", "")
    # the solver options of signoff's own header, which the model bench's step pacing is set for
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.option method=gear reltol=1e-4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return module
