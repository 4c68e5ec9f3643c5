"""Write-and-read patterns for the trim_sr configuration latches (pure Python).

Used with rtl/tb_trim_sr_tran.spice: `stimulus(words, vdd)` makes the PWL
sources for rst_n, sclk, sdi and sld (the deck's @STIM@), the sample list
(`meas tran <name> find v(node) at=<t>` plus `echo "TEDAC <name> <volts>"`,
the deck's @SAMPLES@) and the expected bit of every sample, from a model of
the shift register and the shadow bank; `check(log, stim)` decodes the
TEDAC lines (a bit is 1 when its voltage is above VDD/2) and compares.

Sample names: sdo_<n>_<i> (sdo before the i-th rising sclk of write n),
hold_<n>_<k> (cfg[k] after write n's shifts, before its strobe: the previous
word), load_<n>_<k> (cfg[k] after the strobe: word n), reset_<k> (cfg[k]
after the final rst_n low).  Timing: see stimulus().
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from tedac.errors import TedacError

NBITS = 18
MASK = (1 << NBITS) - 1


# ------------------------------------------------------------------ patterns
def checkerboard(n: int = NBITS) -> int:
    """0101...01 read as cfg[17..0]: cfg[0] = 1, cfg[1] = 0, ..."""
    return sum(1 << k for k in range(0, n, 2))


def walking_one(positions=None, n: int = NBITS) -> list[int]:
    """1 << k for every k (or the given positions)."""
    pos = range(n) if positions is None else positions
    return [1 << k for k in pos]


def pattern_set(walk=None) -> list[tuple[str, int]]:
    """The issue-8 set: walking one (all 18 positions unless `walk` lists them),
    all zeros, checkerboard, inverse checkerboard, all ones.  All ones comes
    last so the final reset has every latch to clear; all zeros follows a
    walking one so a 1 must be overwritten."""
    cb = checkerboard()
    words = [(f"walk{k}", w) for k, w in zip(range(NBITS) if walk is None else walk, walking_one(walk))]
    return words + [("zeros", 0), ("checker", cb), ("checker_inv", MASK ^ cb), ("ones", MASK)]


def bits(word: int) -> list[int]:
    """cfg[0..17] of a word."""
    return [(word >> k) & 1 for k in range(NBITS)]


# ----------------------------------------------------------------- stimulus
@dataclass
class Stimulus:
    words: list[int]
    vdd: float
    period: float
    tr: float
    shifts: list[int] = field(default_factory=list)          # sclk cycles spent on each word
    lines: str = ""                                          # PWL sources (the @STIM@ text)
    samples: str = ""                                        # meas/echo lines (the @SAMPLES@ text)
    tstop: float = 0.0
    expected: dict[str, int] = field(default_factory=dict)   # sample name -> bit
    times: dict[str, float] = field(default_factory=dict)    # sample name -> time (s)
    node: dict[str, str] = field(default_factory=dict)       # sample name -> node


def min_shifts(reg: int, word: int) -> int:
    """Fewest sclk cycles that turn register contents `reg` into `word`
    (shifting in word's low bits MSB first): 18 from an unrelated value, 1 for
    the next position of a walking one or checkerboard -> inverse."""
    for m in range(NBITS + 1):
        low = (1 << m) - 1
        if ((reg << m) & MASK) == (word & ~low & MASK):
            return m
    return NBITS


def _pwl(name: str, node: str, edges: list[tuple[float, int]], vdd: float, tr: float, init: int) -> str:
    """PWL source from (time, level) changes; each change ramps over tr starting at its time."""
    pts = [(0.0, init * vdd)]
    level = init
    for t, v in edges:
        if v == level:
            continue
        pts += [(t, level * vdd), (t + tr, v * vdd)]
        level = v
    body = []
    for k in range(0, len(pts), 4):
        body.append("+ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts[k:k + 4]))
    return f"V{name} {node} 0 PWL(\n" + "\n".join(body) + ")"


def stimulus(words, vdd: float = 1.8, period: float = 20e-9, tr: float = 0.5e-9,
             full: bool = True) -> Stimulus:
    """PWL sources, samples and expected bits for writing `words` (each 0..2^18-1) in turn.

    full=True shifts all 18 bits for every word (the plain serial write);
    full=False shifts only the min_shifts() the register needs (a walking one
    then walks by one sclk cycle per position).  Either way every word is
    strobed into the shadow bank and read back on all 18 cfg outputs.

    Timing, period T, write n starting at s (m = its shift count):
      cycle i < m: sdi changes at s + i T (with the previous sclk fall), sclk
          rises at s + (i + 1/2) T, falls at s + (i + 1) T: T/2 setup and hold;
          sdo_<n>_<i> at s + (i + 0.4) T (sclk low: the lock-up latch shows sr[17]).
      hold_<n>_<k>  cfg[k] at s + (m + 0.4) T: still the previous word (0 after reset).
      sld high from s + (m + 0.5) T to s + (m + 1.5) T.
      load_<n>_<k>  cfg[k] at s + (m + 1.9) T: word n.  The write takes (m + 2) T.
    Then a flush shifts the complement of the last word in (18 cycles, no
    strobe: hold_<N>_<k>, sdo_<N>_<i> of the last word), rst_n goes low at
    +19 T and reset_<k> at +19.9 T must read 0.  rst_n is released at T."""
    words = [int(w) for w in words]
    if not words:
        raise TedacError("trim pattern: no words to write")
    bad = [w for w in words if not 0 <= w <= MASK]
    if bad:
        raise TedacError(f"trim pattern: words {bad} do not fit in {NBITS} bits")
    if tr >= period / 4:
        raise TedacError(f"trim pattern: edge time {tr} s too slow for sclk period {period} s")
    T = period
    st = Stimulus(words, vdd, T, tr)
    sclk, sdi, sld = [], [], []
    reg, shadow, s = 0, 0, 2 * T

    def sample(name, node, t, bit):
        st.expected[name], st.times[name], st.node[name] = bit, t, node

    def shift(n, w, m):
        nonlocal reg
        for i in range(m):
            b = (w >> (m - 1 - i)) & 1
            sdi.append((s + i * T, b))
            sclk.extend([(s + (i + 0.5) * T, 1), (s + (i + 1) * T, 0)])
            sample(f"sdo_{n}_{i}", "sdo", s + (i + 0.4) * T, reg >> (NBITS - 1))
            reg = ((reg << 1) | b) & MASK
        for k in range(NBITS):
            sample(f"hold_{n}_{k}", f"cfg_{k}", s + (m + 0.4) * T, (shadow >> k) & 1)

    for n, w in enumerate(words):
        m = NBITS if full else min_shifts(reg, w)
        st.shifts.append(m)
        shift(n, w, m)
        assert reg == w
        sld.extend([(s + (m + 0.5) * T, 1), (s + (m + 1.5) * T, 0)])
        shadow = w
        for k in range(NBITS):
            sample(f"load_{n}_{k}", f"cfg_{k}", s + (m + 1.9) * T, (w >> k) & 1)
        s += (m + 2) * T
    flush = MASK ^ words[-1]
    shift(len(words), flush, NBITS)
    rst = [(T, 1), (s + 19 * T, 0)]
    for k in range(NBITS):
        sample(f"reset_{k}", f"cfg_{k}", s + 19.9 * T, 0)
    st.tstop = s + 20 * T
    st.lines = "\n".join([
        f"* trim_sr write-and-read stimulus: {len(words)} words, sclk period {T * 1e9:g} ns, "
        f"edges {tr * 1e9:g} ns, {sum(st.shifts)} shifts ({'full 18-bit writes' if full else 'minimal shifts'})",
        "* words (hex, cfg[17:0]): " + " ".join(f"{w:05x}" for w in words) + f" + flush {flush:05x}",
        _pwl("rst", "rst_n", rst, vdd, tr, 0),
        _pwl("sclk", "sclk", sclk, vdd, tr, 0),
        _pwl("sdi", "sdi", sdi, vdd, tr, 0),
        _pwl("sld", "sld", sld, vdd, tr, 0),
    ])
    meas = []
    for name in sorted(st.times, key=lambda x: (st.times[x], x)):
        meas.append(f"meas tran {name} find v({st.node[name]}) at={st.times[name]:.9g}")
        meas.append(f'echo "TEDAC {name} $&{name}"')
    st.samples = "\n".join(meas)
    return st


# --------------------------------------------------------------------- deck
PINS = ["rst_n", "sclk", "sdi", "sld", "sdo"] + [f"cfg_{k}" for k in range(NBITS)] + ["VPWR", "VGND"]


def bench_dut(netlist_text: str, cell: str = "trim_sr") -> str:
    """The DUT subcircuit with the bench's pin order PINS.  The gate netlist of
    rtl/net2spice.py also has the field ports (dly_code_*, ..., tp_en) tied to
    cfg_k by 1 mOhm aliases; they are dropped from the pin list (they stay as
    internal nets).  Every pin of PINS must be a port of the subcircuit."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise TedacError(f"trim deck: no .subckt {cell} in the DUT netlist")
    ports = m.group(1).split()
    missing = [p for p in PINS if p not in ports]
    if missing:
        raise TedacError(f"trim deck: DUT {cell} lacks the ports {missing}")
    return text[:m.start()] + f".subckt {cell} {' '.join(PINS)}" + text[m.end():]


def deck(template: str, stim: Stimulus, dut, pdklib, kitspice, corner: str = "tt", temp: float = 27) -> str:
    """Fill rtl/tb_trim_sr_tran.spice (plain string substitution)."""
    text = template
    for k, v in {"@PDKLIB@": pdklib, "@CORNER@": corner, "@KITSPICE@": kitspice, "@DUT@": dut,
                 "@VDD@": f"{stim.vdd:g}", "@TEMP@": f"{temp:g}", "@STIM@": stim.lines,
                 "@SAMPLES@": stim.samples,
                 "@TSTOP@": f"{stim.tstop:.6g}"}.items():
        text = text.replace(k, str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise TedacError(f"trim deck: unfilled placeholders {sorted(set(left))}")
    return text


# -------------------------------------------------------------------- check
_SAMPLE = re.compile(r"^TEDAC\s+((?:sdo|hold|load)_\d+_\d+|reset_\d+)\s+(\S+)", re.M)


@dataclass
class Result:
    volts: dict[str, float]
    mismatches: list[str]
    missing: list[str]
    margin_v: float          # smallest |v - VDD/2| over all samples
    words_checked: int       # written words whose load and hold samples all read back

    @property
    def ok(self) -> bool:
        return not self.mismatches and not self.missing and self.words_checked > 0


def check(log: str, stim: Stimulus) -> Result:
    """Decode the deck's samples and compare them with the written words."""
    volts = {}
    for name, val in _SAMPLE.findall(log):
        try:
            volts[name] = float(val)
        except ValueError:
            volts[name] = float("nan")
    vth = stim.vdd / 2
    mism, missing, margin = [], [], float("inf")
    for name, exp in stim.expected.items():
        if name not in volts:
            missing.append(name)
            continue
        v = volts[name]
        got = 1 if v > vth else 0          # nan -> 0; a nan never counts as a pass below
        if v != v or got != exp:
            mism.append(f"{name}: wrote {exp}, read {v:.3f} V at {stim.times[name] * 1e9:.1f} ns")
        else:
            margin = min(margin, abs(v - vth))
    bad_words = {int(m.split("_")[1]) for m in mism + missing if m.startswith("load_")}
    # a wrong hold or sdo sample of write n blames the word held or shifted out then: word n - 1
    bad_words |= {int(m.split("_")[1]) - 1 for m in mism + missing if m.startswith(("hold_", "sdo_"))}
    if any(m.startswith("reset_") for m in mism + missing):
        bad_words.add(len(stim.words) - 1)
    good = sum(1 for n in range(len(stim.words)) if n not in bad_words)
    return Result(volts, mism, missing, margin if margin != float("inf") else 0.0, good)


def words_read(res: Result, stim: Stimulus) -> list[int]:
    """The word read back after each strobe (load samples; missing bits read as 0)."""
    out = []
    for n in range(len(stim.words)):
        v = [res.volts.get(f"load_{n}_{k}", 0.0) for k in range(NBITS)]
        out.append(sum(1 << k for k, x in enumerate(v) if x > stim.vdd / 2))
    return out
