"""The model bench: block simulations at the corner, then the model's sweep."""

import sys

from colmox import blocks
from colmox.posts import PostError
from model import cli
from model.loop import ModelError
from model.params import ParameterError


def main() -> int:
    try:
        path = blocks.parameter_file(*blocks.environment())
    except (blocks.BlockError, PostError, ParameterError, ModelError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return cli.main(["sweep", str(path)])


if __name__ == "__main__":
    sys.exit(main())
