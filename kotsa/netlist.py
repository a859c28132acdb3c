"""Rendering schematic netlists from design points."""

from pathlib import Path

import jinja2

from kotsa import design

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


def render(point, source, generic=False):
    """The cell's netlist from its own template, or with generic from templates/cell.spice.j2,
    which lists every device in the design point's order."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=generic,
    )
    name = "cell.spice.j2" if generic else f"{point.cell}.spice.j2"
    try:
        template = environment.get_template(name)
    except jinja2.TemplateNotFound as error:
        raise design.DesignError(f"{point.cell}: no netlist template {error.name}") from error
    try:
        return template.render(
            generator="kotsa netlist",
            source=source,
            cell=point.cell,
            ports=point.ports,
            devices={d.name: d for d in point.devices},
        )
    except jinja2.UndefinedError as error:
        raise design.DesignError(f"{point.cell}: the template needs {error.message}") from error


def render_block(block, source):
    """The block's netlist: one instance of a cell per entry of the design point's instances."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        template = environment.get_template(f"{block.name}.spice.j2")
    except jinja2.TemplateNotFound as error:
        raise design.DesignError(f"{block.name}: no netlist template {error.name}") from error
    return template.render(generator="kotsa netlist", source=source, block=block.name, ports=block.ports,
                           instances=block.instances, cells=block.cells)


def write(design_path, output, cell=None):
    source = Path(design_path).as_posix()
    if cell is not None and cell == design.block_name(design_path):
        text = render_block(design.load_block(design_path), source)
    else:
        text = render(design.load(design_path, cell), source)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
