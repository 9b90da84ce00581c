"""The transistor lane as the benches instantiate it: ports, register pins and channel."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RATE_CODE = {2.0: 0, 1.5: 1, 1.0: 2, 0.625: 3}
GM_BITS = 5

LANE_PORTS = ("padp padn ck0 ck90 ck180 ck270 en rst cal b0 b1 b2 b3 b4 r0 r1 g0 g1 g2 g3 g4 tune "
              "te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 td_s tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 "
              "tdf0 tdf1 tdf2 tdf3 tdf4 tdf5 tdf6 tdf7 "
              "de0 de1 de2 de3 do0 do1 do2 do3 clk_div bal_out tune_out vdd_ip 0")

# demultiplexer outputs in the order of the bits on the line
OUTPUTS = ["de0", "do0", "de1", "do1", "de2", "do2", "de3", "do3"]


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


def trim_bits(trim):
    """5-bit sign-magnitude trim from a signed integer: bit 4 is set for a negative value."""
    if not -15 <= trim <= 15:
        raise ValueError(f"a trim of {trim} is outside -15 to 15")
    return bits_of(abs(trim), 4) + [1 if trim < 0 else 0]


def static_pins(vdd, boost, rate_code, tune_code, cal=0, tune=0, trims=None):
    """DC sources standing for the logic's register outputs.

    `trims` maps "te" and "to" to their 5-bit codes (sign in bit 4) and "td" to the detector's 15-bit code
    {ts, tc5..tc0, tf7..tf0}; missing ones are 0.
    """
    levels = {"en": 1, "cal": cal, "tune": tune}
    levels.update({f"b{index}": bit for index, bit in enumerate(bits_of(boost, 5))})
    levels.update({f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))})
    levels.update({f"g{index}": bit for index, bit in enumerate(bits_of(tune_code, GM_BITS))})
    trims = trims or {}
    for prefix in ("te", "to"):
        code = trims.get(prefix, 0)
        if not 0 <= code < 32:
            raise ValueError(f"trim code {code} for {prefix} is not a 5-bit code")
        levels.update({f"{prefix}{index}": bit for index, bit in enumerate(bits_of(code, 5))})
    code = trims.get("td", 0)
    if not 0 <= code < 1 << 15:
        raise ValueError(f"trim code {code} for td is not a 15-bit code")
    names = [f"tdf{bit}" for bit in range(8)] + [f"tdc{bit}" for bit in range(6)] + ["td_s"]
    levels.update(dict(zip(names, bits_of(code, 15))))
    return "\n".join(f"V{name} {name} 0 {vdd * level:.3f}" for name, level in levels.items()) + "\n"


def channel_file(channel):
    path = ROOT / "benches" / "channel" / f"{channel}.spice"
    if not path.is_file():
        raise ValueError(f"no channel ladder {path.name}")
    return path


def lane_instance(channel=None):
    """The lane top, the channel ladder's definition if one is named, and the IP's own supply source."""
    lines = [f".include {ROOT / 'spice' / 'rx_lane.spice'}"]
    if channel:
        lines.append(f".include {channel_file(channel)}")
    lines += [f"Xlane {LANE_PORTS} rx_lane", "Vip vdd_ip 0 {vdd}"]
    return "\n".join(lines) + "\n"
