import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS top cell, every layer shown.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--height", type=int, default=1000)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
