"""Planted case that reads Liberty lines with regular expressions"""

import re
from re import search as look

CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)')
PIN = r"^\s*pin\s*\("


def tables(text, name):
    found = [re.search(PIN, text)]
    found.append(re.findall(r"index_\d\s*\(([^)]*)\)", text))
    found.append(re.match(pattern=r"\s*values\s*\(", string=text))
    found.append(re.search(r"^\s*(max_capacitance|max_transition)\s*:", text, re.MULTILINE))
    found.append(look(r"/\*\s*set by\s+(.*?)\s*\*/", text))
    found.append(re.sub(r'\("receiver_\d+x\d+_\d+"\) \{$', "", text))
    found.append(re.finditer(rf"^\s*receiver_capacitance\w* \({name}", text))
    found.append(re.split("lu_table_template" + r"\s*\(", text))
    found.append(re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(name), text))
    return CELL, found
