* SEARCH START
* Written by squirl apply from the sizes file: the typical corner's code and
* Squirl's frequency step at that code (MHz). Rerun make apply, never edit.
let search_start = 14
let search_slope = 0.0752
