"""The gate of `make test`: reads the logs of `signoff run -v` and judges only their verdicts.

    python3 -m withhold.verdict [--pending signoff/pending] LOG...

signoff judges every check and matches open items to signoff/pending itself; this module
only reads what it printed. A log passes when its last line is SIGNOFF PASS, or SIGNOFF OPEN
with every open item still covered by a row of signoff/pending: the same check, an item
pattern that takes the item (only * is special, as in signoff), and the reason that signoff
printed beside it (so a log older than the list, or a list edited after the run, is caught). Anything else
fails: a FAIL or ERROR line anywhere, SIGNOFF PARTIAL (a run with checks left out), no
verdict line (a truncated log), a verdict line that does not read as signoff writes it, two
verdict lines, a missing or unreadable log, a missing or garbled pending list under OPEN, and
an OPEN log that shows only part of its open items (run without -v). The pending list is
printed at the end of every run, pass or fail: it is the one list of open items that CI shows.
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_PENDING = "signoff/pending"

VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL) (\S+)( \(not signed off\))?: (.+)")
ERROR_VERDICT = re.compile(r"SIGNOFF ERROR: .+")
CHECK_NAME = r"[a-z][a-z0-9_]*"
SUMMARY = re.compile(
    rf"(\d+) passed(, and a run that judges nothing fails)?"
    rf"((?:; (?:failed|open|not applicable|not run): {CHECK_NAME}(?:, {CHECK_NAME})*)*)"
)
SUMMARY_PART = re.compile(rf"; (failed|open|not applicable|not run): ({CHECK_NAME}(?:, {CHECK_NAME})*)")
HEADER = re.compile(r"signoff \S+: (\S+) \(")
CHECK_LINE = re.compile(rf"(PASS|OPEN|FAIL|ERROR|N/A)\s+({CHECK_NAME})(?:\s|$)")
ITEM_LINE = re.compile(r" {8}(pass|fail|error) (\S+?): (.*)")
OPEN_SUFFIX = re.compile(r"(.*) \[open: (.+)\]")
MORE_LINE = re.compile(r" {8}and \d+ more in report\.json")


class Garbled(Exception):
    """An input that can't be read as signoff or the project writes it."""


@dataclass
class Outcome:
    log: str
    ok: bool
    verdict: str
    text: str
    open_items: list = field(default_factory=list)


def pending_rows(path):
    """[(check, item pattern, reason)] of the pending list, read as signoff reads it (first word
    key, rest reason).

    Own rows are kept to the same form, since CI prints them: a key with a colon, a reason,
    each key once."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"{path}: can't read the pending list ({error.__class__.__name__})") from None
    rows, seen = [], set()
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1] if len(words) > 1 else "").strip(" \t\r|#")
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise Garbled(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if not reason:
            raise Garbled(f"{path}:{number}: {key} has no reason")
        if key in seen:
            raise Garbled(f"{path}:{number}: {key} is listed twice")
        seen.add(key)
        rows.append((parts[1], parts[2] if len(parts) == 3 else "*", reason))
    return rows


def read_log(path, pending_path):
    """One log's outcome. Never raises for a bad log: every fault in it is a failed outcome."""
    shown = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        return Outcome(shown, False, "-", "no such log")
    except (OSError, UnicodeDecodeError) as error:
        return Outcome(shown, False, "-", f"can't read the log ({error.__class__.__name__})")
    lines = [line.rstrip("\r") for line in text.split("\n")]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        return Outcome(shown, False, "-", "empty log: no verdict line")
    last = lines[-1]
    verdict_lines = [number for number, line in enumerate(lines) if line.startswith("SIGNOFF")]
    if not verdict_lines:
        return Outcome(shown, False, "-", f"no verdict line (truncated log); last line: {last[:80]!r}")
    if verdict_lines != [len(lines) - 1]:
        return Outcome(shown, False, "-", f"a verdict line is not the log's last line (line {verdict_lines[0] + 1}): two runs in one log, or a truncated one")
    if ERROR_VERDICT.fullmatch(last):
        return Outcome(shown, False, "ERROR", last)
    match = VERDICT.fullmatch(last)
    if not match:
        return Outcome(shown, False, "-", f"garbled verdict line: {last[:80]!r}")
    verdict, name, not_signed, summary = match.groups()
    parts = _summary(summary)
    if parts is None:
        return Outcome(shown, False, verdict, f"garbled verdict line: {last[:80]!r}")
    if (verdict == "PASS") == bool(not_signed):
        return Outcome(shown, False, verdict, f"garbled verdict line: {last[:80]!r}")
    header = next((HEADER.match(line) for line in lines if HEADER.match(line)), None)
    if header is None or header.group(1) != name:
        return Outcome(shown, False, verdict, f"the log's header does not name the run {name}")
    if verdict in ("FAIL", "PARTIAL"):
        words = "checks were left out (--only or --early)" if verdict == "PARTIAL" else "failed: " + ", ".join(parts.get("failed", []) or ["see the log"])
        return Outcome(shown, False, verdict, f"{name}: {words}")
    try:
        checks, open_items = _body(lines[:-1])
    except Garbled as error:
        return Outcome(shown, False, verdict, f"{name}: {error}")
    bad = sorted(check for check, status in checks.items() if status in ("FAIL", "ERROR"))
    if bad or parts.get("failed"):
        return Outcome(shown, False, verdict, f"{name}: failed checks under a {verdict} verdict: {', '.join(bad or parts['failed'])}")
    opened = sorted(check for check, status in checks.items() if status == "OPEN")
    if verdict == "PASS":
        if opened or parts.get("open") or parts.get("not run") or open_items:
            return Outcome(shown, False, verdict, f"{name}: open checks under a PASS verdict")
        return Outcome(shown, True, verdict, f"{name}: signed off")
    if not opened or sorted(parts.get("open", [])) != opened:
        return Outcome(shown, False, verdict, f"{name}: the open checks of the verdict line ({', '.join(parts.get('open', [])) or 'none'}) are not those printed ({', '.join(opened) or 'none'})")
    if parts.get("not run"):
        return Outcome(shown, False, verdict, f"{name}: checks not run: {', '.join(parts['not run'])}")
    if any(not any(check == one for one, _, _ in open_items) for check in opened):
        return Outcome(shown, False, verdict, f"{name}: an OPEN check lists no open item")
    try:
        rows = pending_rows(pending_path)
    except Garbled as error:
        return Outcome(shown, False, verdict, f"{name}: {error}")
    missing = [f"{check}:{item} [{reason}]" for check, item, reason in open_items
               if not any(check == one and reason == why and _matches(pattern, item) for one, pattern, why in rows)]
    if missing:
        return Outcome(shown, False, verdict, f"{name}: open items that no row of {pending_path} covers with that reason: {'; '.join(missing)}", open_items)
    return Outcome(shown, True, verdict, f"{name}: {len(open_items)} open items, each in {pending_path}", open_items)


def _matches(pattern, name):
    """Only * is special, since item names hold brackets."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def _summary(summary):
    """{words: [checks]} of the verdict line's tail, or None if it does not read as signoff writes it."""
    match = SUMMARY.fullmatch(summary)
    if not match:
        return None
    return {words: names.split(", ") for words, names in SUMMARY_PART.findall(match.group(3))}


def _body(lines):
    """({check: status}, [(check, item, reason) of open items]) from the lines above the verdict."""
    checks, open_items, current = {}, [], None
    for line in lines:
        check = CHECK_LINE.match(line)
        if check:
            status, current = check.groups()
            if current in checks:
                raise Garbled(f"the check {current} is printed twice")
            checks[current] = status
            continue
        if MORE_LINE.fullmatch(line):
            raise Garbled("the log shows only part of the missed items: run signoff with -v")
        item = ITEM_LINE.fullmatch(line)
        if not item:
            continue
        if current is None:
            raise Garbled(f"an item before any check: {line.strip()[:80]!r}")
        status, name, text = item.groups()
        opened = OPEN_SUFFIX.fullmatch(text)
        if status != "pass" and not opened:
            raise Garbled(f"{status} {current}:{name} is not open")
        if opened:
            if checks[current] != "OPEN":
                raise Garbled(f"the open item {current}:{name} is under a {checks[current]} check")
            open_items.append((current, name, opened.group(2)))
    if not checks:
        raise Garbled("no check line")
    return checks, open_items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m withhold.verdict", description=__doc__.split("\n")[0])
    parser.add_argument("--pending", default=DEFAULT_PENDING, help="the list of open items (default %(default)s)")
    parser.add_argument("logs", nargs="+", metavar="LOG", help="logs of signoff run -v, one per configuration")
    args = parser.parse_args(argv)
    outcomes = [read_log(log, args.pending) for log in args.logs]
    for outcome in outcomes:
        print(f"{'ok  ' if outcome.ok else 'FAIL'}  {outcome.verdict:<7} {outcome.log}: {outcome.text}")
    print(f"\nOpen items ({args.pending}):")
    try:
        print(Path(args.pending).read_text(encoding="utf-8").rstrip("\n"))
    except (OSError, UnicodeDecodeError) as error:
        print(f"can't read {args.pending} ({error.__class__.__name__})")
    failed = [outcome.log for outcome in outcomes if not outcome.ok]
    if failed:
        print(f"\nGATE FAIL: {len(failed)} of {len(outcomes)} sign-off logs: {', '.join(failed)}")
        return 1
    print(f"\nGATE OK: {len(outcomes)} sign-off logs, each SIGNOFF PASS or OPEN with its open items in {args.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
