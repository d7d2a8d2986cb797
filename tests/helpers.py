import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def run_module(module, *arguments, signoff_dir=None, environment=None):
    """Run one of the project's command lines as signoff would, with no SIGNOFF_ variable
    but those given."""
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if signoff_dir is not None:
        variables["SIGNOFF_DIR"] = str(signoff_dir)
    variables.update({key: str(value) for key, value in (environment or {}).items()})
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, env=variables, capture_output=True, text=True, timeout=60)


def write_raw(path, plots):
    """A binary ngspice raw file of plots given as (plotname, {vector: values}), the first vector
    being the scale. Complex values make a complex plot."""
    with open(path, "wb") as stream:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            complex_data = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            header = ["Title: test plot", "Date: none", f"Plotname: {plotname}",
                      f"Flags: {'complex' if complex_data else 'real'}",
                      f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
            header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}"
                       for index, name in enumerate(names)]
            header.append("Binary:")
            stream.write(("\n".join(header) + "\n").encode())
            table = np.column_stack([column.astype(complex if complex_data else float) for column in columns])
            if complex_data:
                table = np.column_stack([part for column in table.T for part in (column.real, column.imag)])
            stream.write(table.astype("<f8").tobytes())
