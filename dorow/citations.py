"""Files speak of the project alone: no tracked file names a reference document's file, and
every reason is cited by its SPEC requirement id (SPEC R11.1 plants the cases of this scan).

A reference document (../shared/references; its INDEX.md gives titles and sections) is cited
by its title and section (e.g. "the multiple-input PTL XOR thesis, section III-4"), never by its
file name or a line number. A reason is cited by its SPEC requirement id (R2, R6.3 ...) or said
outright, never by a number or a name from outside the project, nor given to a person or a
meeting.

The patterns are written so that this file's own text does not match them (character classes
and back-references where a name would otherwise appear whole).
"""
import re
import subprocess
from pathlib import Path

_I = re.IGNORECASE

# (pattern, what is wrong); every pattern is applied to one line at a time.
PATTERNS = [
    # -- reference documents named by their file -------------------------------------------
    (re.compile(r"(?<![0-9A-Za-z])[0-9]{3}_[0-9a-f]{16}(?![0-9a-z])", _I),
     "names a reference document's file (NNN_<hash>); cite its title and section"),
    # readable names: the words joined by one separator, - _ or space (a title as cited mixes
    # them, "multiple-input PTL XOR thesis", and passes), with or without .txt
    (re.compile(r"multiple([-_ ])input\1ptl\1xor\1thesis", _I),
     "names the thesis's reference file; cite it as the multiple-input PTL XOR thesis and a section"),
    (re.compile(r"xor([-_ ])xnor\1circuit\1analysis\1chapter", _I),
     "names the chapter's reference file; cite it as the XOR/XNOR circuit analysis chapter and a section"),
    (re.compile(r"\b(?:thesis|chapter)(?:['\u2019]s)?(?:\.txt)?\s*(?:,\s*)?(?:lines?\b|l\.)\s*[0-9]+"
                r"|\b(?:thesis|chapter)(?:\.txt)?:[0-9]+", _I),
     "cites a reference document by line number; cite its section"),
    # -- issues -----------------------------------------------------------------------------
    (re.compile(r"\bissue\s*(?:no\.?\s*|number\s*|#\s*)?[0-9]+", _I),
     "cites an issue by number; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\bissues\s+#?\s*[0-9]+\s*(?:,|and|&|/)\s*#?\s*[0-9]+", _I),
     "cites issues by number; cite the SPEC requirement ids or say what they are"),
    (re.compile(r"\b(?:ticket|bug|pr|pull request)\s*#\s*[0-9]+|/(?:issues|pull)/[0-9]+", _I),
     "cites an issue or pull request by number; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\bissue\s+[\"'\u201c\u2018][^\"'\u201d\u2019]+[\"'\u201d\u2019]", _I),
     "cites a named issue; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\bissue(?:['\u2019]s)?\s+(?:parts?|items?|points?)\b", _I),
     "cites a part of an issue; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\b(?:the|this|that|our|same)\s+issue['\u2019]s\b", _I),
     "cites an issue; cite the SPEC requirement id or say what it is"),
    # -- reasons given to a person or a meeting ------------------------------------------------
    # (the noun is written r[e]view in these patterns, as le[a]d below, so this file names none itself)
    (re.compile(r"\br[e]viewers?\b|\br[e]viewed\s+by\b", _I),
     "gives a reason to a person; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\b(?:the|per|after|from|in|by|during|last|our|their|this|that|code|design|peer)\s+r[e]view\b"
                r"|\br[e]view(?:['\u2019]s)?\s+(?:mends?|fix(?:es)?|items?|points?|comments?|notes?|findings?"
                r"|rounds?|asked|said|wants?|wanted|requested)\b", _I),
     "gives a reason to a meeting; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\b(?:as|they|he|she|users?|customers?|clients?|teams?|leads?|maintainers?|owners?"
                r"|someone|somebody)\s+(?:had\s+|has\s+)?(?:ask|request)ed\b"
                r"|\b(?:ask|request)ed\s+(?:for|by|that|us|to)\b"
                r"|\bat\s+(?:the\s+)?request\s+of\b|\bat\s+\w+['\u2019]s\s+request\b|\bper\s+(?:the\s+)?request\b", _I),
     "gives a reason to a person; cite the SPEC requirement id or say what it is"),
    (re.compile(r"\b(?:the|our|team|tech|project)\s+le[a]d\s+(?:puts?|wants?|wanted|decided|said|says|asks?|chose)\b", _I),
     "gives a reason to a person; cite the SPEC requirement id or say what it is"),
]


def tracked(root):
    """The files git tracks under `root` (relative paths)."""
    out = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, check=True).stdout
    return [p for p in out.decode().split("\0") if p]


def line_problems(text):
    """[what] for one line: every pattern it matches, each named with the text it matched."""
    out = []
    for pattern, what in PATTERNS:
        m = pattern.search(text)
        if m:
            out.append(f"{what} ({m.group(0)!r})")
    return out


def problems(root, paths, stats=None):
    """Every line of the text files `paths` (relative to `root`) that names a reference document's
    file or gives a reason by anything but its SPEC id, as "path:line: what". Files that are not
    text (a NUL byte, not UTF-8) and files that are gone are not read. `stats`, a dict when given,
    gets the count of files and lines read."""
    root = Path(root)
    out = []
    files = lines = 0
    for rel in paths:
        p = root / rel
        if not p.is_file():
            continue
        data = p.read_bytes()
        if b"\0" in data:
            continue
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            continue
        files += 1
        for n, line in enumerate(text.splitlines(), 1):
            lines += 1
            out += [f"{rel}:{n}: {what}" for what in line_problems(line)]
    if stats is not None:
        stats.update(files=files, lines=lines)
    return out
