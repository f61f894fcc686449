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


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def _stage(path, text):
    """Write text to a hidden file beside path, and return its name."""
    folder = path.parent
    if not folder.is_dir():
        state = "is not a folder" if folder.exists() else "does not exist"
        raise RowsaError(f"{path}: cannot write, its folder {folder} {state}")
    if path.is_dir():
        raise RowsaError(f"{path}: cannot write, it is a folder")
    try:
        handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{path.name}.")
    except OSError as error:
        raise RowsaError(f"{path}: cannot write ({error.strerror or error})") from None
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file 0600
        os.chmod(temporary, 0o666 & ~_umask())
    except BaseException as error:
        os.unlink(temporary)
        if isinstance(error, OSError):
            raise RowsaError(f"{path}: cannot write ({error.strerror or error})") from None
        raise
    return temporary


def check_output(path):
    """Refuse a path that can't be written, before the work that fills it."""
    os.unlink(_stage(Path(path), ""))


def write_outputs(outputs):
    """Write every (path, text) pair or none: each is staged beside its path before the first is replaced."""
    staged = []
    try:
        for path, text in outputs:
            path = Path(path)
            staged.append((_stage(path, text), path))
        for temporary, path in staged:
            try:
                os.replace(temporary, path)
            except OSError as error:
                raise RowsaError(f"{path}: cannot write ({error.strerror or error})") from None
    finally:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)


def write_atomic(path, text):
    """Write the whole text or nothing, into a folder that must exist already."""
    write_outputs([(path, text)])
