"""The agree and model benches: block simulations, then the model, and for agree the transistors."""

import argparse
import sys

from colmox import blocks
from colmox.posts import PostError, need
from model import cli, readout
from model.loop import ModelError
from model.params import ParameterError, load


def count_difference(model: tuple, transistors: tuple) -> int:
    """The larger distance between the model's and the transistors' counts, conversion by conversion."""
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors must give the same conversions")
    return max(abs(int(m) - int(t)) for m, t in zip(model, transistors))


def parameter_file(folder, header, netlist, corner):
    """Run the block simulations, write the model's parameter file and print its figures."""
    values = blocks.parameters(folder, header, netlist, corner)
    path = folder / "params.json"
    blocks.write_parameters(path, values)
    blocks.print_parameters(values)
    return path


def agree(folder, header, netlist, corner) -> None:
    transistors = blocks.start(blocks.BENCHES / "agree.sp", folder / "transistors", header, netlist)
    path = parameter_file(folder, header, netlist, corner)

    model = readout.agree(load(path), blocks.AGREE_RBASE, blocks.AGREE_VCODE, blocks.AGREE_ICODE,
                          -0.1, 256)
    found = blocks.finish(transistors, folder / "transistors")
    before, after, cycles, cpu = need(found, "count_before", "count_after", "sim_cycles", "cpu_s")
    print(f"model_count_before = {model[0]}")
    print(f"model_count_after = {model[1]}")
    print(f"count_before = {before:.0f}")
    print(f"count_after = {after:.0f}")
    print(f"transistor_cpu_s_per_cycle = {cpu / cycles:.4g}")
    print(f"count_diff = {count_difference(model, (before, after))}")


def sweep(folder, header, netlist, corner) -> int:
    return cli.main(["sweep", str(parameter_file(folder, header, netlist, corner))])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m colmox.agree")
    parser.add_argument("bench", choices=("agree", "model"))
    args = parser.parse_args(argv)
    try:
        setting = blocks.environment()
        if args.bench == "agree":
            agree(*setting)
            return 0
        return sweep(*setting)
    except (blocks.BlockError, PostError, ParameterError, ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
