# RTL co-simulation of the logic

import ctypes
import glob
import os
import subprocess

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# Ports of pll_logic: name, width, input?
PLL_LOGIC_PORTS = [
    ("clk_ref_i", 1, True), ("clk_fdiv_i", 1, True), ("rst_ni", 1, True), ("reg_we_i", 1, True),
    ("reg_addr_i", 4, True), ("reg_wdata_i", 8, True), ("cmp_q_i", 1, True), ("up_i", 1, True),
    ("dn_i", 1, True), ("late_i", 1, True),
    ("reg_rdata_o", 8, False), ("pd_o", 1, False), ("force_o", 1, False), ("short_o", 1, False),
    ("band_o", 4, False), ("trim_o", 7, False), ("cmp_trim_o", 5, False), ("icp_o", 3, False),
    ("p_o", 4, False), ("code_o", 6, False), ("steer_o", 1, False), ("lock_o", 1, False)]

def _shim(top, ports):
    sets = "".join(f"    case {i}: t->{n} = v; break;\n" for i, (n, w, d) in enumerate(ports) if d)
    gets = "".join(f"    case {i}: return t->{n};\n" for i, (n, w, d) in enumerate(ports) if not d)
    return f"""// C shim of the Verilated {top} for ctypes
#include "V{top}.h"
#include "verilated.h"
extern "C" {{
void *lm_new(void) {{ return new V{top}; }}
void lm_del(void *m) {{ delete (V{top} *)m; }}
void lm_eval(void *m) {{ ((V{top} *)m)->eval(); }}
void lm_set(void *m, int i, unsigned v) {{
  V{top} *t = (V{top} *)m;
  switch (i) {{
{sets}  }}
}}
unsigned lm_get(void *m, int i) {{
  V{top} *t = (V{top} *)m;
  switch (i) {{
{gets}  }}
  return 0;
}}
}}
"""


def build(top, sources, ports, outdir):
    """Verilate top into outdir/obj_TOP and link a shared library; return its path."""
    obj = os.path.join(outdir, "obj_" + top)
    os.makedirs(obj, exist_ok=True)
    shim = os.path.join(obj, "shim.cpp")
    with open(shim, "w") as fh:
        fh.write(_shim(top, ports))
    log = os.path.join(outdir, f"verilator_{top}.log")
    cmd = ["verilator", "--cc", "--build", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--no-timing", "-O2", "--top-module", top, "-Mdir", obj,
           "-CFLAGS", "-fPIC -O1", "--x-initial", "0"] + sources
    with open(log, "w") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT)
    if rc:
        raise RuntimeError(f"verilator failed on {top}: see {log}")
    root = subprocess.check_output(["verilator", "--getenv", "VERILATOR_ROOT"], text=True).strip()
    lib = os.path.join(obj, f"lib{top}.so")
    archives = [os.path.join(obj, f"V{top}__ALL.a"), os.path.join(obj, "libverilated.a")]
    cmd = ["g++", "-shared", "-fPIC", "-O1", "-o", lib, shim, "-I", obj,
           "-I", os.path.join(root, "include"), "-I", os.path.join(root, "include", "vltstd"),
           "-Wl,--whole-archive"] + archives + ["-Wl,--no-whole-archive", "-lpthread"]
    with open(log, "a") as fh:
        rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT)
    if rc:
        raise RuntimeError(f"linking {top} failed: see {log}")
    return lib


class Verilated:
    """One Verilated top: set inputs by name, eval, read outputs by name."""

    def __init__(self, lib, ports):
        self.dll = ctypes.CDLL(lib)
        self.dll.lm_new.restype = ctypes.c_void_p
        self.dll.lm_eval.argtypes = [ctypes.c_void_p]
        self.dll.lm_set.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_uint]
        self.dll.lm_get.argtypes = [ctypes.c_void_p, ctypes.c_int]
        self.dll.lm_get.restype = ctypes.c_uint
        self.m = ctypes.c_void_p(self.dll.lm_new())
        self.idx = {n: i for i, (n, w, d) in enumerate(ports)}
        self._set, self._get, self._eval = self.dll.lm_set, self.dll.lm_get, self.dll.lm_eval

    def set(self, name, v):
        self._set(self.m, self.idx[name], int(v))

    def get(self, name):
        return self._get(self.m, self.idx[name])

    def eval(self):
        self._eval(self.m)


def pll_logic_sources():
    """Every synthesisable module of rtl/, pll_logic first."""
    top = os.path.join(ROOT, "rtl", "pll_logic.sv")
    if not os.path.exists(top):
        raise RuntimeError("rtl/pll_logic.sv is missing: the model co-simulates the logic")
    rest = sorted(f for f in glob.glob(os.path.join(ROOT, "rtl", "*.sv")) if f != top)
    return [top] + rest


def build_pll_logic(outdir):
    """Verilate rtl/pll_logic.sv once; each RtlLogic(lib) is a fresh instance of it."""
    return build("pll_logic", pll_logic_sources(), PLL_LOGIC_PORTS, outdir)


class RtlLogic:
    """rtl/pll_logic.sv, co-simulated: the interface that the loop calls."""
    name = "rtl/pll_logic.sv"

    def __init__(self, lib):
        self.v = Verilated(lib, PLL_LOGIC_PORTS)
        for n, w, d in PLL_LOGIC_PORTS:
            if d:
                self.v.set(n, 0)
        self.v.eval()

    def pin(self, name, value):
        self.v.set(name, value)

    def eval(self):
        self.v.eval()

    def out(self, name):
        return self.v.get(name)


# Register map (the register block's header)
REG_CTRL, REG_NINT, REG_FRAC0, REG_FRAC1, REG_FRAC2, REG_COMMIT, REG_STATUS = range(7)
REG_BAND, REG_TRIM, REG_ICP, REG_CMP = 7, 8, 9, 10
# Sequencer states (status[7:4])
ST_BAND, ST_SETTLE, ST_CMPTRIM, ST_FAST, ST_SLOW = 2, 3, 4, 5, 6


def channel_words(n):
    """nint and frac of a channel N."""
    nint = 25 if n >= 25.0 else 24
    frac = min(int(round((n - nint) * 2 ** 20)), 2 ** 20 - 1)
    return nint, frac


def channel_writes(n):
    """Register writes that load channel N and commit it."""
    nint, frac = channel_words(n)
    return [(REG_NINT, nint), (REG_FRAC0, frac & 255), (REG_FRAC1, frac >> 8 & 255),
            (REG_FRAC2, frac >> 16 & 15), (REG_COMMIT, 1)]


def reset_trim(lib):
    """The logic's trim in reset: the LMS's start (the trim register's reset value). The
    Verilated registers start at 0, so reset is held over two reference cycles: their
    asynchronous reset then acts on the clock's edges."""
    lg = RtlLogic(lib)
    lg.pin("rst_ni", 0)
    for _ in range(2):
        for level in (1, 0):
            lg.pin("clk_ref_i", level)
            lg.eval()
    return lg.out("trim_o")
