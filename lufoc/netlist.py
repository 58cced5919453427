"""Jinja2 rendering of schematics and benches."""

import pathlib
import tomllib

import jinja2

from lufoc import devices

# Template values of the library's own, which no size entry or --set may shadow
OWN_VALUES = {"body": devices.BODY_NETS}


class NetlistError(Exception):
    pass


def check_entry(path, entry, values):
    """Refuse a device entry whose kind, width, length or unit count the kit cannot draw."""
    def failure(key, message):
        return NetlistError(f"{path} [{entry}] {key}: {message}")

    try:
        kind = devices.device_kind(values["kind"])
    except devices.DeviceError as error:
        raise failure("kind", error) from error

    # Check sizes against the kind's limits
    for key, what in (("w", "width"), ("l", "length")):
        if key not in values:
            raise failure(key, f"{what} is missing")
        try:
            devices.device_size(values["kind"], what, values[key])
        except devices.DeviceError as error:
            raise failure(key, error) from error

    # Check the unit count, which every transistor needs
    if "units" not in values:
        if kind.transistor:
            raise failure("units", "unit count is missing")
        return
    try:
        devices.unit_count(values["units"])
    except devices.DeviceError as error:
        raise failure("units", error) from error


def read_sizes(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"sizes file not found: {path}")
    try:
        with path.open("rb") as handle:
            sizes = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}") from error
    if not sizes:
        raise NetlistError(f"{path}: no sizes")

    # Check every device entry, which is a table with a kind
    for entry, values in sizes.items():
        if isinstance(values, dict) and "kind" in values:
            check_entry(path, entry, values)
    return sizes


def render(template_path, sizes_path=None, **values):
    template_path = pathlib.Path(template_path)
    if not template_path.is_file():
        raise NetlistError(f"template not found: {template_path}")

    # StrictUndefined turns a misspelt or missing size into an error
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_path.parent)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    sizes = {} if sizes_path is None else read_sizes(sizes_path)
    for name in OWN_VALUES:
        if name in sizes:
            raise NetlistError(f"{sizes_path}: entry [{name}] clashes with the library's own template value {name}")
        if name in values:
            raise NetlistError(f"{template_path}: value {name} clashes with the library's own template value {name}")
    context = {**OWN_VALUES, **values, **sizes}
    try:
        return environment.get_template(template_path.name).render(**context)
    except jinja2.UndefinedError as error:
        raise NetlistError(f"{template_path}: {error.message}") from error
    except jinja2.TemplateSyntaxError as error:
        raise NetlistError(f"{template_path}:{error.lineno}: {error.message}") from error


def write(template_path, output_path, sizes_path=None, **values):
    text = render(template_path, sizes_path, **values)
    output_path = pathlib.Path(output_path)
    output_path.parent.mkdir(parents=True, exist_ok=True)
    output_path.write_text(text)
    return output_path


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="render a SPICE template")
    parser.add_argument("template")
    parser.add_argument("output")
    parser.add_argument("--sizes")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args(argv)

    values = {}
    for item in arguments.set:
        name, separator, value = item.partition("=")
        if not separator:
            parser.error(f"--set needs NAME=VALUE, got {item!r}")
        values[name] = value
    try:
        write(arguments.template, arguments.output, arguments.sizes, **values)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"netlist: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
