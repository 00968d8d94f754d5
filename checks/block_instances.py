#!/usr/bin/env python3
"""Primitives of laid-out blocks"""
import argparse
import sys
import tomllib
from pathlib import Path

# Kinds that the geometric check proves inside a block; a block's own group is one more
PROVEN = ("pair_abba", "res_array", "mirror_cascode")


class Refused(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Refused(f"{path}: garbled TOML: {error}")


def text(table, key, path, what):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise Refused(f"{path}: {what} has no {key}")
    return value


def tables(table, key, path):
    value = table.get(key, [])
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise Refused(f"{path}: {key} is not a list of tables")
    return value


def laid_out(config_path):
    """Name and layout of every [[cell]] whose layout, its own or the library's, is not empty."""
    config = read_toml(config_path)
    library = config.get("library", {})
    if not isinstance(library, dict):
        raise Refused(f"{config_path}: library is not a table")
    variables = config.get("vars", {})
    cells = []
    for entry in tables(config, "cell", config_path):
        name = text(entry, "name", config_path, "a [[cell]]")
        layout = entry.get("layout", library.get("layout", ""))
        if not isinstance(layout, str):
            raise Refused(f"{config_path}: the layout of {name} is not a string")
        layout = layout.replace("{cell}", name)
        for variable, value in variables.items():
            layout = layout.replace(f"${variable}", str(value))
        cells.append((name, layout))
    return cells


class Cells:
    """Every cell that an instance can name: blocks, their own primitives and the kit's primitives."""

    def __init__(self, blocks_folder, prims_folder):
        self.blocks, self.prims, self.origins, self.groups = {}, {}, {}, {}
        blocks_folder = Path(blocks_folder)
        if not blocks_folder.is_dir():
            raise Refused(f"{blocks_folder}: no such folder")

        # read the blocks and the primitives that each owns
        for path in sorted(blocks_folder.glob("*.toml")):
            description = read_toml(path)
            if text(description, "kind", path, "the description") != "block":
                continue
            name = text(description, "name", path, "the description")
            if path.stem != name:
                raise Refused(f"{path}: describes {name}, not {path.stem}")
            self.enter(name, path)
            instances = tables(description, "instance", path)
            for instance in instances:
                text(instance, "cell", path, "an [[instance]]")
            self.blocks[name] = instances

            # name each group's row cell as the compiler does
            self.groups[name] = []
            for group in tables(description, "group", path):
                cell = f"{name}_{text(group, 'name', path, 'a [[group]]')}"
                self.enter(cell, path)
                self.groups[name].append(cell)
            for prim in tables(description, "prim", path):
                self.enter(text(prim, "name", path, "a [[prim]]"), path)
                self.prims[prim["name"]] = text(prim, "kind", path, f"prim {prim['name']}")

        # read the kit's own primitives
        if prims_folder is not None:
            prims_folder = Path(prims_folder)
            if not prims_folder.is_dir():
                raise Refused(f"{prims_folder}: no such folder")
            for path in sorted(prims_folder.glob("*.toml")):
                description = read_toml(path)
                name = text(description, "name", path, "the description")
                self.enter(name, path)
                self.prims[name] = text(description, "kind", path, "the description")

    def enter(self, name, path):
        if name in self.origins:
            raise Refused(f"{path}: cell {name} is described twice (also in {self.origins[name]})")
        self.origins[name] = path

    def proven(self, block):
        """Kind and name of every proven primitive under the block, each once, in the order met."""
        found = {}

        def visit(name, path):
            if name in path:
                loop = " -> ".join(path[path.index(name):] + [name])
                raise Refused(f"{self.origins[name]}: {name} instances itself through {loop}")
            for cell in self.groups[name]:
                found.setdefault(cell, "group")
            for instance in self.blocks[name]:
                cell = instance["cell"]
                if cell in self.blocks:
                    visit(cell, path + [name])
                elif cell not in self.prims:
                    raise Refused(f"{self.origins[name]}: instance {instance.get('name', '?')} names the unknown "
                                  f"cell {cell}")
                elif self.prims[cell] in PROVEN:
                    found.setdefault(cell, self.prims[cell])

        visit(block, [])
        return [(kind, cell) for cell, kind in found.items()]


def main(argv):
    parser = argparse.ArgumentParser(prog="block_instances.py",
                                     description="Print the geometric check's --instance arguments for every laid-out block.")
    parser.add_argument("--config", required=True, help="signoff configuration that lists the cells")
    parser.add_argument("--blocks", required=True, help="folder of block descriptions")
    parser.add_argument("--prims", help="folder of the kit's primitive descriptions")
    arguments = parser.parse_args(argv[1:])
    try:
        cells = Cells(arguments.blocks, arguments.prims)
        lines = []
        for name, layout in laid_out(arguments.config):
            if name not in cells.blocks:
                continue
            if not layout:
                print(f"block_instances: {name} has no layout in {arguments.config}", file=sys.stderr, flush=True)
                continue
            proven = cells.proven(name)
            if not proven:
                raise Refused(f"block {name} holds no {', '.join(PROVEN)} or group at any depth")
            count = f"{len(proven)} cell{'s' if len(proven) != 1 else ''}"
            print(f"block_instances: {name}: {count} to prove in {layout}", file=sys.stderr, flush=True)
            lines.append(" ".join([name, layout] + [f"--instance {kind}:{cell}" for kind, cell in proven]))
    except Refused as error:
        print(f"block_instances: FAIL ({error})", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
