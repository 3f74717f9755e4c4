"""Sizing records: written by sicdsize size, read by the generators."""

import os
import re

from . import topology

RecordError = topology.RecordError


def _key(name):
    return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else '"' + name.replace('"', r'\"') + '"'


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', r'\"') + '"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{_key(key)} = {_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"can't write {value!r}")


def dumps(record, command, options=""):
    """The record's text; options are the command's words after --kit KIT, which the first line repeats."""
    lines = [f"# {topology.HEADER} --kit {record['kit']}{' ' + options if options else ''}` ({command}); "
             "change the equations or the kit's targets and size again"]
    tables = []
    for key, value in record.items():
        if isinstance(value, dict):
            tables.append((key, value))
        else:
            lines.append(f"{_key(key)} = {_value(value)}")
    for key, table in tables:
        lines += ["", f"[{_key(key)}]"]
        for name, value in table.items():
            lines.append(f"{_key(name)} = {_value(value)}")
    return "\n".join(lines) + "\n"


def replace(path, text):
    """Written beside the file and renamed over it, so an interrupted write leaves the old file or none."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write(path, record, command, options=""):
    text = dumps(record, command, options)
    topology.devices(record)
    replace(path, text)


def load(path):
    return topology.load(path)
