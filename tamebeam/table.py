"""Print a calibration table file as the decoder's load port sees it."""

from __future__ import annotations

import sys
from pathlib import Path


def decode(word: int) -> dict:
    return {"i_code": word & 31, "i_pol": (word >> 5) & 1, "q_code": (word >> 6) & 31, "q_pol": (word >> 11) & 1}


def format_table(words: list[int]) -> str:
    lines = ["range state  word  i_code i_pol q_code q_pol"]
    for address, word in enumerate(words):
        fields = decode(word)
        lines.append(f"{'high' if address >= 16 else 'low':>5} {address % 16:5d}   {word:03x} "
                     f"{fields['i_code']:7d} {fields['i_pol']:5d} {fields['q_code']:6d} {fields['q_pol']:5d}")
    return "\n".join(lines) + "\n"


def main(path: str) -> int:
    words = [int(line, 16) for line in Path(path).read_text().split()]
    if len(words) != 32:
        print(f"{path}: {len(words)} words, expected 32", file=sys.stderr)
        return 1
    print(format_table(words), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
