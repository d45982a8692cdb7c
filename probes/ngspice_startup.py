"""Start-up cost of ngspice: bare, with the kit's OSDI models, with the corner libraries, and in one session.

Run from the repository's root on one free core: PDK_ROOT=/opt/pdk build/venv/bin/python probes/ngspice_startup.py
"""

import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ubdiff.sim import ngspice  # noqa: E402

root = Path(tempfile.mkdtemp(prefix="ngspice_startup_"))
root.mkdir(parents=True, exist_ok=True)
repeat = 15

def timed(folder, name):
    times = []
    for _ in range(repeat):
        start = time.perf_counter()
        result = subprocess.run(["taskset", "-c", "2", "ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "HOME": str(folder)})
        times.append(time.perf_counter() - start)
        assert result.returncode == 0, result.stdout + result.stderr
    return statistics.median(times), min(times)

trivial = "r1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
bare = root / "bare"; bare.mkdir(exist_ok=True); (bare / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
osdi = root / "osdi"; osdi.mkdir(exist_ok=True); (osdi / ".spiceinit").write_text(ngspice.spiceinit())
for folder in (bare, osdi):
    (folder / "trivial.sp").write_text("* trivial\n" + trivial)
    (folder / "typ.sp").write_text("* typ\n" + ngspice.header(ngspice.TYPICAL) + trivial)
    (folder / "slow.sp").write_text("* slow\n" + ngspice.header(ngspice.SLOW) + trivial)
    (folder / "mos.sp").write_text("* mos\n" + ngspice.header(ngspice.TYPICAL) + trivial)
count = 10
session = "* session\n.control\n" + "source typ.sp\ndestroy all\nremcirc\n" * count + ".endc\n.end\n"
(osdi / "session.sp").write_text(session)
(osdi / "session1.sp").write_text("* session\n.control\nsource typ.sp\ndestroy all\nremcirc\n.endc\n.end\n")
rows = [("trivial deck, no OSDI", bare, "trivial.sp"), ("trivial deck, .spiceinit with 4 OSDI", osdi, "trivial.sp"),
        ("plus the typ .lib lines", osdi, "typ.sp"), ("plus the slow .lib lines", osdi, "slow.sp"),
        ("one session sourcing typ deck once", osdi, "session1.sp"), (f"one session sourcing typ deck {count} times", osdi, "session.sp")]
for label, folder, name in rows:
    median, least = timed(folder, name)
    print(f"{label:45s} {median:.4f} {least:.4f}")
