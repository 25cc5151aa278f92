"""Chain bench data."""

import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHAIN_BENCH = ROOT / "benches" / "chain.inc"
THESIS_PATTERNS = ["00000000", "11111111", "11001100", "10101010"]
RANDOM_BITS = 64
SEED = 1
BEGIN = "* data begin"
END = "* data end"


class StimulusError(ValueError):
    pass


def chain_bits():
    """Return the four thesis patterns followed by random bits from a fixed seed."""
    bits = [int(bit) for pattern in THESIS_PATTERNS for bit in pattern]
    generator = random.Random(SEED)
    bits += [generator.getrandbits(1) for _ in range(RANDOM_BITS)]
    return bits


def data_block(bits):
    """Return the deck lines of the data source and of the edge count."""
    lines = [BEGIN,
             "* Written by python3 -m cupwell.stimulus, do not edit",
             f"vd d 0 pwl(0 {level(bits[0])}"]

    # Move D half way between the edges that take the two bits
    for edge in range(1, len(bits)):
        if bits[edge] != bits[edge - 1]:
            quarter = 2 * edge + 1
            lines.append(f"+ {{{quarter}*period/4-50p}} {level(bits[edge - 1])} "
                         f"{{{quarter}*period/4+50p}} {level(bits[edge])}")
    lines[-1] += ")"
    lines += [f".param edges={len(bits)}", ".csparam edges={edges}", END]
    return lines


def control_bits(bits):
    return "compose bits values " + " ".join(str(bit) for bit in bits)


def level(bit):
    return "{vdd}" if bit else "0"


def replace_between(text, begin, end, lines):
    """Return text with the lines from begin to end, both included, replaced."""
    pattern = re.compile(rf"^{re.escape(begin)}$.*?^{re.escape(end)}$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise StimulusError(f"the deck needs exactly one block from '{begin}' to '{end}'")
    return pattern.sub(lambda _: "\n".join(lines), text)


def write_chain_bench(path=CHAIN_BENCH):
    """Write the data source and bit list of the chain bench in place."""
    bits = chain_bits()
    text = Path(path).read_text()
    text = replace_between(text, BEGIN, END, data_block(bits))
    text = replace_between(text, "* bits begin", "* bits end",
                           ["* bits begin", control_bits(bits), "* bits end"])
    Path(path).write_text(text)
    print(f"stimulus: wrote {len(bits)} bits into {path}")


if __name__ == "__main__":
    try:
        write_chain_bench()
    except (OSError, StimulusError) as error:
        print(f"stimulus: {error}", file=sys.stderr)
        sys.exit(1)
