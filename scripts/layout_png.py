import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--slices", type=int, default=4)
    parser.add_argument("--height", type=int, default=1000)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell)
    box = cell.bbox()

    # the column is tall and thin, so its slices stand side by side
    sheet = layout.create_cell("sheet")
    step = (box.height() + args.slices - 1) // args.slices
    gap = box.width() // 3
    for i in range(args.slices):
        top = box.top - i * step
        part = db.Box(box.left, max(box.bottom, top - step), box.right, top)
        clipped = layout.clip(cell.cell_index(), part)
        shift = db.Trans(i * (box.width() + gap) - box.left, -part.bottom + (step - part.height()))
        sheet.insert(db.CellInstArray(clipped, shift))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.active_cellview().layout().assign(layout)
    view.select_cell(layout.cell("sheet").cell_index(), index)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    sheet_box = layout.cell("sheet").bbox()
    width = max(1, round(args.height * sheet_box.width() / sheet_box.height()))
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
