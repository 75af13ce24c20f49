# ==============================================================================
# tests/cases/hide_klayout/sitecustomize.py : klayout fails to import here
# ==============================================================================

# A test puts this folder first on PYTHONPATH, so that a child process runs as
# if klayout were not installed while every other package still imports.

import sys


class HideKlayout:
    def find_spec(self, name, path=None, target=None):
        if name == "klayout" or name.startswith("klayout."):
            raise ImportError(f"{name} is hidden by a lustick test")
        return None


sys.meta_path.insert(0, HideKlayout())
