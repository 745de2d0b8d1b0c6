#!/usr/bin/env python3
"""Results table of doc/datasheet.md from a sign-off report.

Usage: datasheet_results.py REPORT_JSON LIMITS_TOML RUN_NAME DATASHEET
Rewrites the lines between the two results markers of DATASHEET. Stretch rows, which the report
keeps only as figures, take their limits from LIMITS_TOML.
"""
import json
import re
import sys
import tomllib

# where each row's figure comes from
SOURCE = {
    "vco_fmin": "schematic, extracted qdiv",
    "vco_fmax": "schematic, extracted qdiv",
    "vco_overlap": "schematic, extracted qdiv",
    "vco_overlap_typical": "schematic, extracted qdiv",
    "hold_margin": "schematic, extracted qdiv",
    "vco_pushing": "schematic, extracted qdiv",
    "divider_fmax": "extracted qdiv",
    "divider_span_low": "extracted qdiv",
    "quadrature_spacing": "extracted qdiv",
    "duty_cycle": "extracted qdiv",
    "lanes_spacing": "schematic, extracted qdiv",
    "lanes_spacing_typical": "schematic, extracted qdiv",
    "lanes_duty": "schematic, extracted qdiv",
    "lanes_settling": "schematic, extracted qdiv",
    "lanes_spacing_mismatch": "schematic, extracted qdiv",
    "lanes_duty_mismatch": "schematic, extracted qdiv",
    "lanes_quadrature_mismatch": "schematic, extracted qdiv",
    "lanes_duty_cycle_mismatch": "schematic, extracted qdiv",
    "lanes_drift_duty": "schematic, extracted qdiv",
    "lanes_drift_spacing": "schematic, extracted qdiv",
    "converter_duty_temps": "schematic, extracted qdiv",
    "lanes_settling_mismatch": "schematic, extracted qdiv",
    "lanes_missed_cycles": "schematic, extracted qdiv",
    "lanes_missed_cycles_cold": "schematic, extracted qdiv",
    "quadrature_settling": "extracted qdiv",
    "reference_spur": "schematic, extracted qdiv",
    "cal_margin": "schematic, extracted qdiv",
    "lockwin_in_lock": "schematic, extracted qdiv",
    "lockwin_at_400ps": "schematic, extracted qdiv",
    "bandwidth_low": "model",
    "bandwidth_high": "model",
    "peaking": "model",
    "peaking_typical": "model",
    "jitter": "model (estimate)",
    "jitter_stretch": "model (estimate)",
    "lock_time": "model",
    "power": "schematic, extracted qdiv",
    "lock_typical": "two-run form, schematic, extracted qdiv",
    "lock_corners": "two-run form, schematic, extracted qdiv",
    "model_agreement": "schematic against model",
    "logic_bench": "RTL against model",
    "logic_reset": "RTL",
    "flow_violations": "routed logic",
    "flow_slack_slow": "routed logic",
    "flow_slack_fast": "routed logic",
    "static_phase": "schematic, extracted qdiv",
    "quadrature_duty_temps": "extracted qdiv",
    "quadrature_spacing_temps": "extracted qdiv",
    "outputs_duty_temps": "schematic, extracted qdiv",
    "outputs_spacing_temps": "schematic, extracted qdiv",
    "outputs_swing_temps": "schematic, extracted qdiv",
    "feedback_ratio_temps": "schematic, extracted qdiv",
    "lanes_duty_temps": "schematic, extracted qdiv",
    "lanes_spacing_temps": "schematic, extracted qdiv",
    "lanes_swing_temps": "schematic, extracted qdiv",
    "eight_spacing": "not built",
    "eight_duty": "not built",
    "eight_spacing_temps": "not built",
    "eight_duty_temps": "not built",
    "eight_swing_temps": "not built",
    "eight_order": "not built",
    "power_eight": "not built",
    "supply_pushing": "schematic, extracted qdiv",
    "supply_ripple_spur": "schematic, extracted qdiv",
    "area": "estimate",
}

# rows of benches that simulate no corner, where the report's corner means nothing
AT = {
    "logic_bench": "one run",
    "logic_reset": "one run",
    "flow_violations": "one run",
    "flow_slack_slow": "slow corner",
    "flow_slack_fast": "fast corner",
}

BEGIN = "<!-- results table: written by scripts/datasheet_results.py -->"
END = "<!-- end of results table -->"

ITEM = re.compile(r"^(-?[0-9.eE+-]+) ?(\S*) \(([^)]*)\)(?: at (.+?))?(?:;|$)")


def bounds(text):
    low = re.search(r"at least (-?[0-9.eE+-]+)", text)
    high = re.search(r"at most (-?[0-9.eE+-]+)", text)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def margin(value, low, high):
    gaps = []
    if low is not None:
        gaps.append(value - low)
    if high is not None:
        gaps.append(high - value)
    return min(gaps) if gaps else None


def limit_text(limit, unit):
    unit = {"um2": "µm²"}.get(unit, unit)
    return f"{limit} {unit}" if unit else limit


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}"


def stretch_rows(report, limits, run):
    lines = []
    for spec in limits.get("spec", []):
        if not spec.get("stretch"):
            continue
        name = spec["name"]
        key = f"spec.{name}"
        if key not in report["figures"]:
            lines.append(f"| {name} (stretch) | | | | | not run | {SOURCE.get(name, '')} | {run} |")
            continue
        value = report["figures"][key]
        low, high = spec.get("min"), spec.get("max")
        parts = [f"at least {low}"] if low is not None else []
        parts += [f"at most {high}"] if high is not None else []
        gap = margin(value, low, high)
        if gap is None:
            status = "reported"
        else:
            status = "met" if gap >= 0 else "missed"
        corners = ", ".join(spec.get("corners", []))
        if spec.get("samples"):
            corners = f"worst of {spec['samples']} samples"
        limit = limit_text(", ".join(parts), spec.get("unit", "")) if parts else "no limit"
        lines.append("| {} (stretch) | {} | {} | {} | {} | {} | {} | {} |".format(
            name, limit, number(value), corners,
            number(gap) if gap is not None else "", status, SOURCE.get(name, ""), run))
    return lines


def rows(report, run):
    lines = ["| Row | Limit | Worst | At | Margin | Status | Source | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for item in report["checks"]["spec"]["items"]:
        name = item["name"]
        match = ITEM.match(item["text"])
        if not match:
            lines.append(f"| {name} | | | | | {item['status']} | {SOURCE.get(name, '')} | {item['text']} |")
            continue
        value = float(match.group(1))
        unit = match.group(2)
        limit = match.group(3)
        corner = AT.get(name, match.group(4) or "")
        spread = re.search(r"(\d+) values from (\S+) to (\S+?)(?:,|$)", item["text"])
        if spread and spread.group(2) == spread.group(3) and name not in AT:
            corner = f"all {spread.group(1)}"
        low, high = bounds(limit)
        gap = margin(value, low, high)
        status = item["status"]
        if item.get("pending"):
            status += ", pending"
        lines.append("| {} | {} | {} | {} | {} | {} | {} | {} |".format(
            name, limit_text(limit, unit), number(value), corner,
            number(gap) if gap is not None else "", status, SOURCE.get(name, ""), run))
    return lines


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    report = json.load(open(sys.argv[1]))
    with open(sys.argv[2], "rb") as stream:
        limits = tomllib.load(stream)
    run = sys.argv[3]
    path = sys.argv[4]
    text = open(path).read()
    if BEGIN not in text or END not in text:
        sys.exit(f"error: {path} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    table = "\n".join(rows(report, run) + stretch_rows(report, limits, run))
    open(path, "w").write(f"{head}{BEGIN}\n{table}\n{END}{tail}")


if __name__ == "__main__":
    main()
