# -----------------------------------------------------------------------------
# pll_regs.py  Register map of pll_ctrl and the pll_regs.mem writer
# -----------------------------------------------------------------------------
"""Field values are given in the unit of each field, and the code written is
round(value * scale). Fields with a scale of 1 take the code itself."""

import math
from dataclasses import dataclass
from pathlib import Path

CONTROL = 0x00


@dataclass(frozen=True)
class Field:
    name: str
    pieces: tuple   # (address, lowest register bit, lowest field bit, bits), low piece first
    width: int
    scale: float
    unit: str
    reset: int      # code

    def code(self, value):
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"pll_regs: {self.name} = {value!r} is not a number")
        code = math.floor(value * self.scale + 0.5)
        if not 0 <= code < 1 << self.width:
            raise ValueError(f"pll_regs: {self.name} = {value} {self.unit} is out of range "
                             f"(code {code}, {self.width} bits)")
        return code


def _field(name, address, width, scale=1, unit="code", reset=0, bit=0):
    return Field(name, ((address, bit, 0, width),), width, scale, unit, reset)


# -----------------------------------------------------------------------------
# Map
# -----------------------------------------------------------------------------

FIELDS = {field.name: field for field in [
    _field("enable",       CONTROL, 1, reset=0, bit=0),
    _field("preset_start", CONTROL, 1, reset=0, bit=1),
    _field("hold",         CONTROL, 1, reset=0, bit=2),
    _field("monitor",      CONTROL, 1, reset=0, bit=3),
    _field("trim_enable",  CONTROL, 1, reset=1, bit=4),
    _field("n_int",        0x01, 5, reset=25),
    _field("frac",         0x02, 16, 65536, "of one", 0x999A),
    _field("cb_preset",    0x03, 7, reset=64),
    Field("fbi_preset", ((0x05, 0, 0, 10), (0x04, 0, 10, 10)), 20, 1024, "fine LSB", 512 * 1024),
    Field("g_preset", ((0x06, 0, 0, 16), (0x07, 0, 16, 2)), 18, 256, "DTC codes", 332 * 256),
    _field("alpha",        0x08, 10, 32, "fine LSB", 32),
    _field("beta",         0x09, 16, 16384, "fine LSB", 320),
    _field("mu",           0x0A, 11, reset=32),
    _field("mu_start",     0x0B, 11, reset=1024),
    _field("mu_cycles",    0x0C, 16, unit="cycles", reset=192),
    _field("gear_top",     0x0D, 3, reset=7),
    _field("gear_cycles",  0x0E, 16, unit="cycles", reset=128),
    _field("trim_target",  0x0F, 12, unit="1.850 kHz of f_c", reset=1767),
    _field("lock_sum",     0x10, 10, reset=160),
    _field("loss_sum",     0x11, 10, reset=384),
    _field("monitor_min",  0x12, 16, unit="monitor step", reset=40),
    _field("monitor_max",  0x13, 16, unit="monitor step", reset=200),
    _field("dither",       0x14, 3, unit="DTC codes", reset=1),
    _field("kdco_preset",  0x15, 8, unit="gain count", reset=24),
]}

# Read-only status, as (address, bits) for readers of the bus
STATUS = {
    "status": (0x20, 16), "monitor_step": (0x21, 16), "kdco_count": (0x22, 16),
    "g_low": (0x23, 16), "g_high": (0x24, 2), "alpha_now": (0x25, 10), "beta_now": (0x26, 16),
    "cb_now": (0x27, 7), "fb_now": (0x28, 10), "rho_sum": (0x29, 16),
}

STATES = ["idle", "settle", "band", "fll", "gain", "acquire", "lms", "track", "monitor", "held",
          "fail"]

TRACE_COLUMNS = ["cycle", "state", "a", "carry", "p", "d", "cb", "fb", "fbi", "g", "bb", "lock",
                 "cal_fail", "alpha", "beta", "mu", "mon_step", "gear", "rho"]

# Monitor step in Hz per fine LSB: 16 f_ref / (4096 * 512)
MONITOR_STEP_HZ = 16 * 250e6 / (4096 * 512)


# -----------------------------------------------------------------------------
# Image
# -----------------------------------------------------------------------------

def register_writes(fields):
    """Writes, as (address, data), that set the given fields.

    Every register holding a given field is written once, with its other fields at
    their reset values. CONTROL goes last, so enable lands after every other field.
    """
    unknown = sorted(set(fields) - set(FIELDS))
    if unknown:
        raise KeyError(f"pll_regs: unknown field {', '.join(unknown)}")
    codes = {name: FIELDS[name].code(value) for name, value in fields.items()}

    touched = {piece[0] for name in codes for piece in FIELDS[name].pieces}
    data = {address: 0 for address in touched}
    for field in FIELDS.values():
        code = codes.get(field.name, field.reset)
        for address, register_bit, field_bit, bits in field.pieces:
            if address in data:
                data[address] |= ((code >> field_bit) & ((1 << bits) - 1)) << register_bit
    order = sorted(address for address in touched if address != CONTROL)
    if CONTROL in touched:
        order.append(CONTROL)
    return [(address, data[address]) for address in order]


def write_image(path, fields):
    """Writes pll_regs.mem at path and returns its writes.

    The k-th write (from 1) is taken by the k-th rising edge of ckr after reset falls.
    """
    writes = register_writes(fields)
    Path(path).write_text("".join(f"{address:02x} {data:04x}\n" for address, data in writes))
    return writes
