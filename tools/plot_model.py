# ----------------------------------------------------------------------------
# plot_model.py - small PNG plots of the model bench's runs
# ----------------------------------------------------------------------------
"""Usage: python3 tools/plot_model.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is the model bench's $SIGNOFF_DIR of one corner, for example
build/dev/model_tt/spec/model/tt. The plots go to OUT_FOLDER (doc/).
"""

import math
import os
import struct
import sys
import zlib

WIDTH, HEIGHT = 480, 320
LEFT, RIGHT, TOP, BOTTOM = 64, 16, 28, 44
WHITE = (255, 255, 255)
BLACK = (0, 0, 0)
GREY = (215, 215, 215)
BLUE = (30, 80, 180)

# ----------------------------------------------------------------------------
# 5x7 font, one string of five bits a row
# ----------------------------------------------------------------------------
GLYPHS = {
    "0": "01110 10001 10011 10101 11001 10001 01110",
    "1": "00100 01100 00100 00100 00100 00100 01110",
    "2": "01110 10001 00001 00010 00100 01000 11111",
    "3": "11110 00001 00001 01110 00001 00001 11110",
    "4": "00010 00110 01010 10010 11111 00010 00010",
    "5": "11111 10000 11110 00001 00001 10001 01110",
    "6": "00110 01000 10000 11110 10001 10001 01110",
    "7": "11111 00001 00010 00100 01000 01000 01000",
    "8": "01110 10001 10001 01110 10001 10001 01110",
    "9": "01110 10001 10001 01111 00001 00010 01100",
    ".": "00000 00000 00000 00000 00000 01100 01100",
    "-": "00000 00000 00000 11111 00000 00000 00000",
    "(": "00010 00100 01000 01000 01000 00100 00010",
    ")": "01000 00100 00010 00010 00010 00100 01000",
    ",": "00000 00000 00000 00000 01100 00100 01000",
    " ": "00000 00000 00000 00000 00000 00000 00000",
    "A": "01110 10001 10001 11111 10001 10001 10001",
    "B": "11110 10001 10001 11110 10001 10001 11110",
    "C": "01110 10001 10000 10000 10000 10001 01110",
    "D": "11100 10010 10001 10001 10001 10010 11100",
    "E": "11111 10000 10000 11110 10000 10000 11111",
    "F": "11111 10000 10000 11110 10000 10000 10000",
    "G": "01110 10001 10000 10111 10001 10001 01111",
    "H": "10001 10001 10001 11111 10001 10001 10001",
    "I": "01110 00100 00100 00100 00100 00100 01110",
    "K": "10001 10010 10100 11000 10100 10010 10001",
    "L": "10000 10000 10000 10000 10000 10000 11111",
    "M": "10001 11011 10101 10101 10001 10001 10001",
    "N": "10001 11001 10101 10011 10001 10001 10001",
    "O": "01110 10001 10001 10001 10001 10001 01110",
    "P": "11110 10001 10001 11110 10000 10000 10000",
    "R": "11110 10001 10001 11110 10100 10010 10001",
    "S": "01111 10000 10000 01110 00001 00001 11110",
    "T": "11111 00100 00100 00100 00100 00100 00100",
    "U": "10001 10001 10001 10001 10001 10001 01110",
    "V": "10001 10001 10001 10001 10001 01010 00100",
    "W": "10001 10001 10001 10101 10101 10101 01010",
    "Y": "10001 10001 01010 00100 00100 00100 00100",
    "a": "00000 00000 01110 00001 01111 10001 01111",
    "b": "10000 10000 10110 11001 10001 10001 11110",
    "c": "00000 00000 01110 10000 10000 10001 01110",
    "d": "00001 00001 01101 10011 10001 10001 01111",
    "e": "00000 00000 01110 10001 11111 10000 01110",
    "f": "00110 01001 01000 11100 01000 01000 01000",
    "g": "00000 01111 10001 10001 01111 00001 01110",
    "h": "10000 10000 10110 11001 10001 10001 10001",
    "i": "00100 00000 01100 00100 00100 00100 01110",
    "l": "01100 00100 00100 00100 00100 00100 01110",
    "m": "00000 00000 11010 10101 10101 10001 10001",
    "n": "00000 00000 10110 11001 10001 10001 10001",
    "o": "00000 00000 01110 10001 10001 10001 01110",
    "p": "00000 11110 10001 10001 11110 10000 10000",
    "r": "00000 00000 10110 11001 10000 10000 10000",
    "s": "00000 00000 01110 10000 01110 00001 11110",
    "t": "01000 01000 11100 01000 01000 01001 00110",
    "u": "00000 00000 10001 10001 10001 10011 01101",
    "v": "00000 00000 10001 10001 10001 01010 00100",
    "w": "00000 00000 10001 10001 10101 10101 01010",
    "y": "00000 10001 10001 01111 00001 10001 01110",
}


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.pixels = [[WHITE] * width for _ in range(height)]

    def dot(self, x, y, colour):
        if 0 <= x < self.width and 0 <= y < self.height:
            self.pixels[y][x] = colour

    def line(self, x0, y0, x1, y1, colour):
        steps = max(abs(x1 - x0), abs(y1 - y0), 1)
        for index in range(steps + 1):
            share = index / steps
            self.dot(round(x0 + (x1 - x0) * share), round(y0 + (y1 - y0) * share), colour)

    def text(self, x, y, words, colour=BLACK, vertical=False):
        for position, character in enumerate(words):
            glyph = GLYPHS.get(character) or GLYPHS.get(character.upper(), GLYPHS[" "])
            rows = glyph.split()
            for row, bits in enumerate(rows):
                for column, bit in enumerate(bits):
                    if bit == "1":
                        if vertical:
                            self.dot(x + row, y - 6 * position - column, colour)
                        else:
                            self.dot(x + 6 * position + column, y + row, colour)

    def png(self, path):
        raw = b"".join(b"\x00" + bytes(value for pixel in row for value in pixel)
                       for row in self.pixels)

        def chunk(kind, data):
            body = kind + data
            return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))

        header = struct.pack(">IIBBBBB", self.width, self.height, 8, 2, 0, 0, 0)
        with open(path, "wb") as handle:
            handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                         + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def ticks(low, high, count=5):
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = min((multiple * magnitude for multiple in (1, 2, 5, 10)
                if multiple * magnitude >= raw))
    first = math.ceil(low / step) * step
    values = []
    while first <= high + 1e-9 * step:
        values.append(first)
        first += step
    return values, step


def label(value, step):
    decimals = max(0, -math.floor(math.log10(step)))
    return f"{value:.{decimals}f}"


def plot(path, xs, ys, title, x_label, y_label):
    canvas = Canvas(WIDTH, HEIGHT)
    x_low, x_high = min(xs), max(xs)
    y_low, y_high = min(ys), max(ys)
    margin = 0.05 * (y_high - y_low or abs(y_high) or 1.0)
    y_low, y_high = y_low - margin, y_high + margin
    inner_w, inner_h = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def at(x, y):
        return (LEFT + round((x - x_low) / (x_high - x_low) * inner_w),
                TOP + inner_h - round((y - y_low) / (y_high - y_low) * inner_h))

    # grid and tick labels
    values, step = ticks(x_low, x_high)
    for value in values:
        column = at(value, y_low)[0]
        canvas.line(column, TOP, column, TOP + inner_h, GREY)
        words = label(value, step)
        canvas.text(column - 3 * len(words), TOP + inner_h + 6, words)
    values, step = ticks(y_low, y_high)
    for value in values:
        row = at(x_low, value)[1]
        canvas.line(LEFT, row, LEFT + inner_w, row, GREY)
        words = label(value, step)
        canvas.text(LEFT - 6 * len(words) - 4, row - 3, words)

    # frame, trace and words
    canvas.line(LEFT, TOP, LEFT + inner_w, TOP, BLACK)
    canvas.line(LEFT, TOP + inner_h, LEFT + inner_w, TOP + inner_h, BLACK)
    canvas.line(LEFT, TOP, LEFT, TOP + inner_h, BLACK)
    canvas.line(LEFT + inner_w, TOP, LEFT + inner_w, TOP + inner_h, BLACK)
    points = [at(x, y) for x, y in zip(xs, ys)]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        canvas.line(x0, y0, x1, y1, BLUE)
    canvas.text(LEFT, 10, title)
    canvas.text(LEFT + inner_w // 2 - 3 * len(x_label), HEIGHT - 16, x_label)
    canvas.text(6, TOP + inner_h // 2 + 3 * len(y_label), y_label, vertical=True)
    canvas.png(path)


def rows(path):
    found = []
    with open(path) as handle:
        for line in handle:
            if line.strip():
                found.append([float(field) for field in line.split()])
    if not found:
        raise SystemExit(f"{path}: no data")
    return found


def main(folder, out):
    os.makedirs(out, exist_ok=True)

    scan = rows(os.path.join(folder, "model_scan.dat"))
    plot(os.path.join(out, "model-threshold.png"), [row[0] for row in scan],
         [1e3 * row[1] for row in scan], "Model threshold scan, hysteresis code 0",
         "Code", "Threshold (mV)")

    # the walk run starts with a 20 fC hit of its own, ahead of the sweep
    walk = sorted({row[0]: row[1] for row in reversed(rows(os.path.join(folder, "model_walk.dat")))}.items())
    plot(os.path.join(out, "model-walk.png"), [charge for charge, _ in walk],
         [1e9 * delay for _, delay in walk], "Model delay at code 64",
         "Charge (fC)", "Delay (ns)")

    settling = [row for row in rows(os.path.join(folder, "model_settling.dat")) if row[0] <= 20e-6]
    plot(os.path.join(out, "model-settling.png"), [1e6 * row[0] for row in settling],
         [1e3 * row[1] for row in settling], "Model baseline from power-up",
         "Time (us)", "Baseline (mV)")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "doc")
