"""Liberty read by the reader alone"""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "liberty_readers"
READER = ROOT / "emrix" / "reader.py"
FOLDERS = ("emrix", "emrix/reports", "scripts", "tests")

# Liberty words that a pattern for Liberty text names before "(" or ":"
GROUPS = ("library", "cell", "pin", "bus", "bundle", "pg_pin", "timing", "internal_power", "leakage_power",
          "receiver_capacitance", "output_current_rise", "output_current_fall", "vector", "operating_conditions",
          "lu_table_template", "power_lut_template", "output_current_template", "cell_rise", "cell_fall",
          "rise_transition", "fall_transition", "rise_constraint", "fall_constraint", "rise_power", "fall_power",
          "ff", "latch", "statetable")
ATTRIBUTES = ("index_", "values", "variable_", "capacitance", "rise_capacitance", "fall_capacitance",
              "max_capacitance", "max_transition", "min_capacitance", "direction", "function", "three_state",
              "related_pin", "timing_type", "timing_sense", "sdf_cond", "reference_time", "time_unit",
              "voltage_unit", "current_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_map",
              "nom_voltage", "nom_temperature", "nom_process", "slew_derate_from_library", "delay_model",
              "default_max_capacitance", "default_max_transition", "default_operating_conditions")
WORDS = GROUPS + ATTRIBUTES

# marks of a group that opens and of a comment, built so that no pattern here holds them
GROUP_OPEN = ")" + "{"
COMMENT_OPEN = "/" + "*"

RE_FUNCTIONS = {"compile", "search", "match", "fullmatch", "findall", "finditer", "sub", "subn", "split"}

# Steps that turn a regular expression into the literal text it looks for: escaped
# characters kept, white space, classes, quantifiers and groups dropped
LITERAL = {r"\(": "\x01", r"\)": "\x02", r"\{": "\x03", r"\}": "\x04", r"\*": "\x05", r"\/": "/", r"\"": '"'}
DROPPED = (r"\[(?:\\.|[^\]])*\][*+?]?", r"\\[sSwWdDbB][*+?]?", r"\{\d*,?\d*\}", r"\(\?(?:P<\w+>|<?[!=]|:)",
           r"\.[*+?]?\??")
SPACED = ("(", ")", "?", "*", "+", "^", "$", '"', "\\n", "\\t", "\\")

# an alternation, which starts a new piece of literal text
BRANCH = "\x06"


def files_to_check():
    """Each module of emrix/ and emrix/reports/, each script and each test file, the reader left out."""
    found = []
    for folder in FOLDERS:
        paths = sorted((ROOT / folder).glob("*.py"))
        if not paths:
            raise AssertionError(f"no Python file in {folder}/")
        found += [path for path in paths if path != READER]
    return found


def literal_text(pattern):
    """The literal text a regular expression looks for, spaced where it had other syntax."""
    text = pattern
    for escaped, mark in LITERAL.items():
        text = text.replace(escaped, mark)
    for dropped in DROPPED:
        text = re.sub(dropped, " ", text)
    text = text.replace("|", BRANCH)
    for character in SPACED:
        text = text.replace(character, " ")
    for escaped, mark in LITERAL.items():
        text = text.replace(mark, escaped[-1])
    return text


def liberty_syntax(pattern):
    """The Liberty syntax a pattern looks for, such as "pin(" or "max_transition:", or None.

    A word before "(" counts anywhere; a word before ":" only where nothing else
    precedes it, as an attribute starts its line, so that a report's "Total
    capacitance:" is not taken for Liberty.
    """
    text = literal_text(pattern)
    for word in WORDS:
        start = text.find(word)
        while start >= 0:
            before = text[:start].rpartition(BRANCH)[2]
            rest = text[start + len(word):].lstrip(" 0123456789")
            if not (before[-1:].isalnum() or before[-1:] == "_"):
                if rest[:1] == "(" or (rest[:1] == ":" and not before.strip()):
                    return word + rest[:1]
            start = text.find(word, start + 1)
    packed = text.replace(" ", "")
    for mark in (GROUP_OPEN, COMMENT_OPEN):
        if mark in packed:
            return mark
    return None


def constant_text(node, constants):
    """The constant parts of a string expression, with a space for each part computed at run time."""
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return node.value
    if isinstance(node, ast.Name) and node.id in constants:
        return constants[node.id]
    if isinstance(node, ast.JoinedStr):
        return "".join(constant_text(part, constants) for part in node.values)
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Mod)):
        return constant_text(node.left, constants) + " " + constant_text(node.right, constants)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "format":
        return constant_text(node.func.value, constants)
    return " "


def module_constants(tree):
    """Module-level names bound to a string expression, such as a pattern kept for later."""
    constants = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            text = constant_text(node.value, constants)
            if text.strip():
                constants[node.targets[0].id] = text
    return constants


def called_name(node):
    if isinstance(node.func, ast.Name):
        return node.func.id
    if isinstance(node.func, ast.Attribute):
        return node.func.attr
    return ""


def findings(path):
    """Each place where a file parses Liberty text itself, as 'line N: what'."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except (OSError, SyntaxError, UnicodeDecodeError) as error:
        return [f"cannot be read as Python: {error}"]
    constants = module_constants(tree)

    # names under which the re module and its functions are known
    modules, functions = set(), set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.asname or alias.name for alias in node.names if alias.name == "re")
        elif isinstance(node, ast.ImportFrom) and node.module == "re" and not node.level:
            functions.update(alias.asname or alias.name for alias in node.names if alias.name in RE_FUNCTIONS)

    found = []
    for node in ast.walk(tree):
        where = f"line {getattr(node, 'lineno', 0)}"
        if isinstance(node, ast.Import):
            found += [f"{where}: imports {alias.name}" for alias in node.names
                      if alias.name == "liberty" or alias.name.startswith("liberty.")]
        elif isinstance(node, ast.ImportFrom) and not node.level and node.module and \
                (node.module == "liberty" or node.module.startswith("liberty.")):
            found.append(f"{where}: imports from {node.module}")
        elif isinstance(node, ast.Call):
            name = called_name(node)
            if name == "parse_liberty":
                found.append(f"{where}: calls parse_liberty")
            elif name in ("import_module", "__import__") and node.args and \
                    constant_text(node.args[0], constants).startswith("liberty"):
                found.append(f"{where}: imports {constant_text(node.args[0], constants)}")
            elif (isinstance(node.func, ast.Attribute) and isinstance(node.func.value, ast.Name)
                  and node.func.value.id in modules and name in RE_FUNCTIONS) or \
                    (isinstance(node.func, ast.Name) and name in functions):
                pattern = node.args[0] if node.args else next(
                    (keyword.value for keyword in node.keywords if keyword.arg == "pattern"), None)
                syntax = liberty_syntax(constant_text(pattern, constants)) if pattern is not None else None
                if syntax:
                    found.append(f"{where}: a regular expression looks for Liberty's {syntax!r}")
    return sorted(found, key=lambda finding: int(finding.split()[1].rstrip(":")))


def test_no_file_parses_liberty_itself():
    paths = files_to_check()
    print(f"\nliberty readers: {len(paths)} files of {', '.join(FOLDERS)}, emrix/reader.py left out", flush=True)
    named = {}
    for path in paths:
        found = findings(path)
        if found:
            named[str(path.relative_to(ROOT))] = found
            print(f"  {path.relative_to(ROOT)}: {'; '.join(found)}", flush=True)
    assert not named, f"{len(named)} files parse Liberty text outside emrix/reader.py: {', '.join(sorted(named))}"


def test_files_named_cover_each_folder():
    paths = files_to_check()
    print("\nliberty readers: the list holds bench, kit, every script and this test, and not the reader", flush=True)
    names = {str(path.relative_to(ROOT)) for path in paths}
    assert {"emrix/bench.py", "emrix/kit.py", "emrix/reports/__init__.py", "tests/test_liberty_readers.py",
            "tests/helpers.py"} <= names and "emrix/reader.py" not in names
    assert {path.name for path in (ROOT / "scripts").glob("*.py")} <= {Path(name).name for name in names}
    print("liberty readers: the reader itself parses Liberty, so the checker has something to find", flush=True)
    assert findings(READER)


@pytest.mark.parametrize("case, expected", [
    ("planted_import.py", ["imports liberty.parser", "imports from liberty.parser", "imports from liberty",
                           "imports liberty.parser"]),
    ("planted_call.py", ["calls parse_liberty", "calls parse_liberty"]),
    ("planted_regex.py", ["'cell('", "'pin('", "'index_('", "'values('", "'max_transition:'",
                          "'/*'", "')" + "{'", "'receiver_capacitance('", "'lu_table_template('", "'cell('"]),
    ("garbled.py", ["cannot be read as Python"]),
], ids=["import", "call", "regex", "garbled"])
def test_planted_case_is_found(case, expected):
    found = findings(CASES / case)
    print(f"\nliberty readers: planted {case}: {found}", flush=True)
    assert len(found) == len(expected)
    for finding, words in zip(found, expected):
        assert words in finding, f"{finding!r} does not name {words!r}"


def test_clean_case_passes():
    found = findings(CASES / "clean.py")
    print(f"\nliberty readers: clean.py, with SDF, SPICE and report patterns and Liberty words in plain text: {found}",
          flush=True)
    assert found == []


@pytest.mark.parametrize("pattern, syntax", [
    (r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', "cell("),
    (r"index_\d\s*\(", "index_("),
    (r"^\s*(max_capacitance|max_transition)\s*:", "max_transition:"),
    (r'\("receiver_\d+x\d+_\d+"\) \{$', GROUP_OPEN),
    (r"/\*\s*set by\s+(.*?)\s*\*/", COMMENT_OPEN),
    (r"^\.subckt\s+(\S+)", None),
    (r"total_output_net_capacitance = (\d+)", None),
    (r"(\w+) == 1'b([01])", None),
    (r"^cload\s+z\s+0\s+(\S+)f\s*$", None),
    (r"^\s*Total capacitance: ([-+0-9.eE]+)$", None),
    (r"^\s*capacitance\s*:\s*([-+0-9.eE]+)", "capacitance:"),
    (r"encell\s*\(", None),
], ids=["cell", "index", "limit", "group_open", "comment", "subckt", "dcalc", "sdf_cond", "cload", "report_total",
        "attribute", "word_inside"])
def test_patterns_read_as_liberty_or_not(pattern, syntax):
    print(f"\nliberty readers: {pattern!r} looks for {syntax or 'no Liberty'}", flush=True)
    assert liberty_syntax(pattern) == syntax
