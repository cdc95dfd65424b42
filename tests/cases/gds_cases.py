import argparse
import os


def main(prog, cases, write):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("folder")
    options = parser.parse_args()
    os.makedirs(options.folder, exist_ok=True)
    for name, changes in cases.items():
        write(options.folder, name, changes)
    with open(os.path.join(options.folder, "not_gds.gds"), "w") as channel:
        channel.write("this is not a GDS stream\n")
    open(os.path.join(options.folder, "empty.gds"), "w").close()
