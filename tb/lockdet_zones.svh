// lockdet's clean zones by corner, in ns: wide stays low in a cycle whose lag (fb after ref) is within the lag
// zone, or whose lead is within the lead zone. From lockdet's crossing deck (make crossings, schematic pfd and
// lockdet, fb from the divider's output stage with the divider's measured high time) at the sign-off corners'
// crossings (tt 27 C 1.8 V, ss 125 C 1.71 V, ff -40 C 1.89 V), tree of 7d4f0ad: the last clean offset each side.

localparam int CORNER_TT = 0;
localparam int CORNER_SS = 1;
localparam int CORNER_FF = 2;
localparam int CORNERS = 3;

function automatic real lag_zone_ns(input int corner);
  case (corner)
    CORNER_TT: return 0.93;
    CORNER_SS: return 1.18;
    CORNER_FF: return 0.72;
    default: return 0.0;
  endcase
endfunction

function automatic real lead_zone_ns(input int corner);
  case (corner)
    CORNER_TT: return 0.87;
    CORNER_SS: return 1.12;
    CORNER_FF: return 0.68;
    default: return 0.0;
  endcase
endfunction

function automatic string corner_name(input int corner);
  case (corner)
    CORNER_TT: return "tt";
    CORNER_SS: return "ss";
    CORNER_FF: return "ff";
    default: return "none";
  endcase
endfunction
