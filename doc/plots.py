# usage: python3 doc/plots.py RUN_FOLDER doc (a signoff run folder, or build/model/CORNER)

import glob
import math
import os
import re
import subprocess
import sys

WIDTH, HEIGHT = 720, 360
LEFT, RIGHT, TOP, BOTTOM = 70, 200, 30, 50
COLOURS = ["#1f4e9c", "#c0392b", "#27864a", "#8e44ad", "#d68910", "#555555", "#17a2b8", "#e377c2", "#7f7f00", "#8c564b", "#00008b", "#ff7f0e"]


def ticks(low, high, count=5):
    span = high - low
    step = 10 ** math.floor(math.log10(span / count))
    for factor in (1, 2, 5, 10):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step) * step
    values = []
    value = first
    while value <= high + step * 1e-9:
        values.append(round(value, 10))
        value += step
    return values


def segment(xa, ya, xb, yb, colour, width):
    # ImageMagick's own SVG renderer draws every stroke black, so lines are thin filled polygons
    length = math.hypot(xb - xa, yb - ya) or 1.0
    nx, ny = -(yb - ya) / length * width / 2, (xb - xa) / length * width / 2
    points = " ".join(f"{x:.1f},{y:.1f}" for x, y in
                      ((xa + nx, ya + ny), (xb + nx, yb + ny), (xb - nx, yb - ny), (xa - nx, ya - ny)))
    return f'<polygon points="{points}" style="fill:{colour}"/>'


def plot(path, title, xlabel, ylabel, series, logy=False):
    xs = [x for _, points in series for x, _ in points]
    ys = [y for _, points in series for _, y in points]
    if not xs:
        raise SystemExit(f"{path}: nothing to plot")
    xlow, xhigh = min(xs), max(xs)
    if logy:
        ylow, yhigh = math.log10(min(ys)), math.log10(max(ys))
    else:
        ylow, yhigh = min(ys), max(ys)
    if xhigh == xlow:
        xhigh = xlow + 1
    if yhigh == ylow:
        yhigh = ylow + 1
    pad = 0.05 * (yhigh - ylow)
    ylow, yhigh = ylow - pad, yhigh + pad

    def px(x):
        return LEFT + (x - xlow) / (xhigh - xlow) * (WIDTH - LEFT - RIGHT)

    def py(y):
        value = math.log10(y) if logy else y
        return HEIGHT - BOTTOM - (value - ylow) / (yhigh - ylow) * (HEIGHT - TOP - BOTTOM)

    font = 'font-family="DejaVu Sans"'
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">',
             f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" style="fill:white"/>',
             f'<text x="{WIDTH / 2}" y="18" text-anchor="middle" {font} font-size="14">{title}</text>',
             f'<text x="{WIDTH / 2}" y="{HEIGHT - 10}" text-anchor="middle" {font} font-size="12">{xlabel}</text>',
             f'<text x="16" y="{HEIGHT / 2}" text-anchor="middle" {font} font-size="12" '
             f'transform="rotate(-90 16 {HEIGHT / 2})">{ylabel}</text>']

    # axes and grid
    x0, x1, y0, y1 = LEFT, WIDTH - RIGHT, HEIGHT - BOTTOM, TOP
    parts.append(segment(x0, y0, x1, y0, "#000000", 1))
    parts.append(segment(x0, y0, x0, y1, "#000000", 1))
    for tick in ticks(xlow, xhigh):
        x = px(tick)
        parts.append(segment(x, y0, x, y1, "#d0d0d0", 1))
        parts.append(f'<text x="{x}" y="{y0 + 16}" text-anchor="middle" {font} font-size="11">{tick:g}</text>')
    for tick in ticks(ylow, yhigh):
        value = 10 ** tick if logy else tick
        if logy and abs(tick - round(tick)) > 1e-9:
            continue
        y = py(value)
        parts.append(segment(x0, y, x1, y, "#d0d0d0", 1))
        parts.append(f'<text x="{x0 - 6}" y="{y + 4}" text-anchor="end" {font} font-size="11">{value:g}</text>')

    # series, drawn as segments because ImageMagick's renderer skips unfilled paths
    for index, (name, points) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        points = sorted(points)
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            parts.append(segment(px(xa), py(ya), px(xb), py(yb), colour, 2))
        for x, y in points:
            parts.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="2.5" style="fill:{colour}"/>')
        parts.append(f'<text x="{x1 + 10}" y="{y1 + 10 + 14 * index}" {font} font-size="11" '
                     f'fill="{colour}">{name}</text>')
    parts.append('</svg>')

    svg = path[:-4] + ".svg"
    with open(svg, "w") as handle:
        handle.write("\n".join(parts))
    subprocess.run(["convert", svg, "-colors", "32", path], check=True)
    os.remove(svg)


def cross_series(folder):
    series = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "cross", "*", "command.log"))):
        point = os.path.basename(os.path.dirname(log))
        points = []
        with open(log) as handle:
            for line in handle:
                match = re.match(r"code (\d+): ([0-9.]+) us", line)
                if match:
                    points.append((int(match.group(1)), float(match.group(2))))
        if points:
            series.append((point, points))
    return series


def model_runs(folder):
    runs = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "harness.txt"))):
        point = os.path.basename(os.path.dirname(path))
        searches = []
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0] == "search":
                    searches.append((float(fields[1]), int(fields[2])))
        with open(os.path.join(os.path.dirname(path), "command.log")) as handle:
            text = handle.read()
        match = re.search(r"temperature (-?[0-9.]+)", text)
        runs[point] = (searches, float(match.group(1)) if match else None)
    return runs


def main():
    folder, out = sys.argv[1], sys.argv[2]
    series = cross_series(folder)
    if series:
        plot(os.path.join(out, "crossing_time.png"), "Crossing time against code (extracted)",
             "code", "crossing time (us)", series, logy=True)

    runs = model_runs(folder)
    vr = []
    by_corner = {}
    for point, (searches, temperature) in runs.items():
        # a search that ends above code 512 has left the model's recorded trajectory
        if not searches or temperature is None or max(r for _, r in searches) > 512:
            continue
        corner = point.split("_temp_")[0]
        if corner == "tt" and temperature in (0.0, 27.0, 35.0, 70.0):
            vr.append((f"tt, {temperature:g} C", [(vdd, 1e3 * r * vdd / 1024) for vdd, r in searches]))
        nearest = min(searches, key=lambda item: abs(item[0] - 1.8))
        by_corner.setdefault(corner, []).append((temperature, nearest[1]))
    if vr:
        plot(os.path.join(out, "vr_supply.png"), "Vr against supply (model, before trim)",
             "VDD (V)", "Vr (mV)", sorted(vr))
    if by_corner:
        plot(os.path.join(out, "r_temperature.png"), "r at 1.8 V against temperature (model)",
             "temperature (C)", "r", sorted(by_corner.items()))


if __name__ == "__main__":
    main()
