# ------------------------------------------------------------------------------
# bypath.py  load a script by its path, under a name of its own
# ------------------------------------------------------------------------------
import importlib.util
import os
import sys


def load(name, path):
    # benches/crossings/ and benches/misuse/ both hold a run.py and a table.py
    for other in ("table", "run"):      # a sibling imported by the other folder's scripts
        sys.modules.pop(other, None)
    sys.path.insert(0, os.path.dirname(path))
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod
