"""Jinja2 rendering and safe writing of generated files."""

import os
import tempfile
from pathlib import Path

import jinja2

from .design import RowsaError

_env = jinja2.Environment(
    loader=jinja2.PackageLoader("rowsa", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def number(value):
    """Shortest plain form of a size or bias, as SPICE reads it."""
    text = f"{value:.6g}"
    return text


_env.filters["num"] = number


def render(template, **context):
    return _env.get_template(template).render(**context)


def write_atomic(path, text):
    """Write the whole text or nothing, so a failed command leaves no partial file."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise RowsaError(f"{path}: cannot make its folder {path.parent} ({error.strerror or error})") from None
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    except OSError as error:
        raise RowsaError(f"{path}: cannot write ({error.strerror or error})") from None
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException as error:
        os.unlink(temporary)
        if isinstance(error, OSError):
            raise RowsaError(f"{path}: cannot write ({error.strerror or error})") from None
        raise
