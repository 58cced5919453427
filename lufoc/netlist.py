"""Jinja2 rendering of schematics and benches."""

import pathlib
import tomllib

import jinja2


class NetlistError(Exception):
    pass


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
    context = dict(values)
    if sizes_path is not None:
        context.update(read_sizes(sizes_path))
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
